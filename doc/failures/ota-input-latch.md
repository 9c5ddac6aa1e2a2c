# OTA latched with its input pair off

The first ds_ota drew all of each folding node's current from fixed PMOS sources (3 uA fixed plus 1 uA from the common-mode feedback) against 2 uA NMOS sinks. The operating point check at tt, with ideal current sources standing in for the arrays and sinks, found a second stable state with both outputs near VSS. Through Rf the summing nodes followed the outputs down, the NMOS input pair turned off, and the 3 uA fixed fold current then exceeded the 2 uA sink, so the first-stage outputs rose to VDD and held the class-A drivers on. The common-mode feedback could not pull them back, because it controlled only 1 uA of the fold current.

The fixed fold source was cut to 1 uA, below the 2 uA sink, and the common-mode feedback now supplies the other 3 uA through a 1:3 mirror. With the input pair off and the outputs low, the sense node is low, the controlled sources turn off, and the sinks pull the first-stage outputs down, so the drivers release the outputs and the loop recovers. The operating point then converged at tt, slow and fast.
