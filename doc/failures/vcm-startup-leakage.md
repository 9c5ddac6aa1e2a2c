# ds_vcm: start-up device leakage moved VCM at the fast corner

The start-up pull-down on the core PMOS gates first had its source on VSS. Once the reference had started, its gate sat a few mV above ground, but at ff and 125 C its sub-threshold current, against the 7 uS of the amplifier input pair, was enough to shift VCM by +11 mV (0.611 V at 1.2 V, 0.614 V at 1.32 V), in the operating-point sweep of the cell alone. Shrinking the device did not help.

The fix returns its source to the diode node A instead of VSS. At zero current A is at ground and the device still pulls the gates down. Once A sits at V_BE, the device has about -0.47 V on its gate and no longer leaks. VCM at the fast corner is now 0.598 V.
