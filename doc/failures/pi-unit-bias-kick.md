# Unit bias kicked by the code steps

With the units' gates on a bench diode, the pi bench at tt_27C_1v80 (schematic) showed vbn moving by about 4 mV within the sweep and by 40 mV for a moment after some code changes, and the phase steps repeated a pattern of four codes.

Cause: every code change moves unit drains between the buses, and their gate-drain capacitance kicks the shared gate node, whose impedance is only the diode's 1/gm.

Fix: the pi's units and keepers take their gates from a local copy of vbn behind a 10 kohm res_high_po and a 1 pF MIM capacitor, and the bench feeds vbn from the bias block as the lane does. The shared vbn now moves by less than 0.5 mV over the sweep.
