Dryspan model blocks: output noise of the transimpedance stage and its transimpedance
.include $header
.include $netlist

* supply and reference, IREF with a finite source resistance
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref 1u
riref iref 0 1g
vrange range 0 {$upper*vdd}

xbias vdd 0 en iref vbp vbpc iota ivcm sump sumn ds_bias
xvcm vdd 0 en ivcm vcm ds_vcm
xota vdd 0 en iota vcm sump sumn outp outn ds_ota
xfb vdd 0 range sump sumn outp outn ds_feedback

* the arrays' total current at mid-scale; the AC input at SUMP gives the transimpedance
icmp 0 sump $common
icmn 0 sumn $common
iinput 0 sump dc 0 ac 1

* ADC input load
cloadp outp 0 2p
cloadn outn 0 2p

* The operating point fails gmin and source stepping at slow, so it starts from every node of
* the settled end of the staircase transient, as .nodeset lines.
.include $nodeset

.options method=gear reltol=1e-4
.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata $name.op v(outp) v(outn) v(sump) v(sumn) v(vcm)
noise v(outp, outn) iinput dec $per_decade $low $high
setplot noise1
wrdata $name.dat onoise_spectrum inoise_spectrum
.endc
.end
