# Loop bench over its CPU budget

The loop bench took 439 to 464 s of wall time a run in the clean CI run of 226ab3b (`signoff run` on both configurations, eight busy threads on 8 cores), against its 180 s budget. CI now runs it five times: `signoff/lane.toml` and `signoff/dfe_half.toml` at ss_100C_1v71 and ss_m40C_1v71, and `signoff/dfe_half.toml` at ss_100C_1v71_rclow. On this machine, shared with other jobs, `signoff sim signoff/dfe_half.toml loop --corner ss_100C_1v71_rclow` took 344 s of CPU and `signoff sim signoff/lane.toml loop --corner C` 400 s (ss_100C_1v71) and 409 s (ss_m40C_1v71). Every figure below is from the extracted DFE halves.

Cause: the bench holds four extracted halves (165 transistors and about 1040 capacitors each), which cost about 20 to 25 ms a time point at 4 to 5 ps a point. It simulated 51.5 ns in 14 runs: five trim runs of 3.03 ns, seven threshold runs of 2.70 ns, one replica timing run of 2.70 ns and the 14.7 ns loop run. Every control line after a run walked all the stored vectors of every run so far, 21 s after the loop run alone. Time split at ss_100C_1v71, ngspice alone, from the time stamps of its output:

| Part | Before (s) | After (s) |
|---|---|---|
| trim, five runs | 89 | 78 |
| threshold, seven runs | 122 | 110 |
| replica timing run | 16 | in the last threshold run |
| loop run | 105 | 89 |
| control lines after the loop run | 21 | under 1 |
| whole run, CPU | 352.5 | 278.0 |

Both decks ran side by side on the same machine, so the two columns saw the same load.

## Attempts

1. Kept (commit 255ed3f): only the probed nets are saved, each run starts 50 ps (steady replica inputs) or 0.2 ns (alternating replica inputs) before the first TG edge instead of 0.4 ns, the replicas are bisected over -6 to +2 mV in six runs, and the seventh threshold run also measures the replica timing. 278.0 s of CPU at ss_100C_1v71 (was 352.5), and 280 to 282 s under `signoff sim` at the three corners. The slack moved by -0.74, +0.11 and +0.53 ps (ss_100C_1v71, ss_m40C_1v71, ss_100C_1v71_rclow), all through the retiming setup, which follows the finer replica centre.
2. Not kept: the KLU solver (`.options klu`) on the rclow deck took 323 s of CPU against 312 s with the default solver, side by side.
3. Not kept: a 20 or 40 ps step limit in the trim runs saves 5 to 9 % of a run, but it moves the held slicer outputs that the trim reads by up to 48 mV near a threshold (a trim run at ss_100C_1v71_rclow at the final codes), so a trim code could move.

Best figure: 278 s of CPU a run at ss_100C_1v71 on this machine, against 180 s. The rest is the trim (five runs, one a code bit) and the threshold bisection (seven runs for 0.31 mV), which set the 10 mV overdrive of the measured bits, and the 42 UI loop run that the replica sweep and the measured bits need.
