* Fine code F[5:0] onto the elements E[63:0] in the static order (configuration 0)
* The bit lines are joined by 0 V sources, so the deck's own F sources drive the elements.
.subckt fine_static F0 F1 F2 F3 F4 F5 VSS
+ E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15
+ E16 E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31
+ E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44 E45 E46 E47
+ E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63

* bit 0
ve0 E0 F0 0

* bit 1
ve1 E1 F1 0
ve2 E2 F1 0

* bit 2
ve3 E3 F2 0
ve4 E4 F2 0
ve5 E5 F2 0
ve6 E6 F2 0

* bit 3
ve7 E7 F3 0
ve8 E8 F3 0
ve9 E9 F3 0
ve10 E10 F3 0
ve11 E11 F3 0
ve12 E12 F3 0
ve13 E13 F3 0
ve14 E14 F3 0

* bit 4
ve15 E15 F4 0
ve16 E16 F4 0
ve17 E17 F4 0
ve18 E18 F4 0
ve19 E19 F4 0
ve20 E20 F4 0
ve21 E21 F4 0
ve22 E22 F4 0
ve23 E23 F4 0
ve24 E24 F4 0
ve25 E25 F4 0
ve26 E26 F4 0
ve27 E27 F4 0
ve28 E28 F4 0
ve29 E29 F4 0
ve30 E30 F4 0

* bit 5
ve31 E31 F5 0
ve32 E32 F5 0
ve33 E33 F5 0
ve34 E34 F5 0
ve35 E35 F5 0
ve36 E36 F5 0
ve37 E37 F5 0
ve38 E38 F5 0
ve39 E39 F5 0
ve40 E40 F5 0
ve41 E41 F5 0
ve42 E42 F5 0
ve43 E43 F5 0
ve44 E44 F5 0
ve45 E45 F5 0
ve46 E46 F5 0
ve47 E47 F5 0
ve48 E48 F5 0
ve49 E49 F5 0
ve50 E50 F5 0
ve51 E51 F5 0
ve52 E52 F5 0
ve53 E53 F5 0
ve54 E54 F5 0
ve55 E55 F5 0
ve56 E56 F5 0
ve57 E57 F5 0
ve58 E58 F5 0
ve59 E59 F5 0
ve60 E60 F5 0
ve61 E61 F5 0
ve62 E62 F5 0

* remainder
ve63 E63 VSS 0
.ends fine_static
