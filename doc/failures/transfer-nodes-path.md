# Transfer deck's node file lost in a folder with capital letters

In the clean-clone CI run of 6178bd3 every model and agree run failed with 'transfer_upper.nodes:
not written', while the same code had run in the clean-clone CI run of de24f7c. The transfer deck
writes its settled nodes with `wrnodev` to a path that tools/dsmeas/blocks.py filled in as an
absolute name. ngspice lowercases the words of a control command, and the second run's temporary
clone lay in /tmp/ci.oCV5, so ngspice wrote to /tmp/ci.ocv5/..., a folder that does not exist. The
first run's folder, /tmp/ci.ffk4, had no capital letter.

The deck now gets the file's name alone, since ngspice runs in the deck's folder, and
tests/test_blocks.py checks the filled deck for it. `signoff sim signoff/dryspan.toml model
--corner tt --samples 0` with its output in build/work_int/CaseCheck/Model, a path with capitals,
ran through after the fix.
