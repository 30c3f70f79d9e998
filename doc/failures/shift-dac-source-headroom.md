# Shift DAC source without headroom

At full positive shift the output that the PMOS source pushes up sits about 0.2 V below vdd (ss_m40C_1v71: 1.49 V against 1.71 V). A saturated source of 0.7 mA there needed about 300 um of PMOS, and a 100 um source at L=1 delivered only 0.79 of its mirror's current. Each CTLE output would have carried roughly 100 fF more, and the common mode would have dropped at the top codes.

Cause: at the slow cold corner the PMOS reaches about 2 uA/um at 0.15 V of saturation voltage, and a plain mirror's diode sits at 1.2 V drain-source against the output's 0.2 V.

Fix: the source runs in triode, 44 um of lvt PMOS, and copies a replica with the same gate whose drain is held at the output's own voltage. A PMOS diode from the output drops it by one gate-source voltage and a cascode at the same current density lifts the replica drain back by the same, so no amplifier is needed. The level bank's quarter drawn from the output is returned by the source's extra fingers (ten against eight). The common mode now moves at most 5.9 mV over all codes at any corner (shift_dac, largest at ss_100C_1v71).
