# Clock-path sweep reads codes off their held closes

The clock-path deck steps the pi through all 128 codes in one transient. Against the same codes held still for 16 periods (`ngspice` on the deck's own netlist at `tt_27C_1v80`, schematic), the sweep read its TG closes several ps off, and the first lane run at tt (`signoff sim signoff/lane.toml lane --corner tt_27C_1v80`, first pi version) measured its TG closes 14.1 ps after the model's instant for the trained code.

| Sweep | pi version | Codes compared | Even close, sweep less held (ps) | Odd close (ps) |
|---|---|---|---|---|
| one period a code, switches at fixed times a quarter period before each rising crossing | first | 1, 2, 8, 106 | -4.3, -6.8, -9.3, -10.2 | |
| one period a code, switches from a counter on the pi's rising crossing | first | 1, 2, 8 | -1.8, -1.2, -2.3 | |
| the same | committed (slow clkbuf edges) | 3, 4, 7, 8 | -4.3, -6.7, -3.1, -6.7 | -9.7, +0.6, -5.3, +2.1 |
| one period a code, switches just after each rising crossing, each quadrant's first code held four | committed | 3, 8, 32, 33, 64, 100 | -2.2, -2.6, -0.4, -1.6, +1.0, -4.4 | -1.8, -8.7, +0.5, -4.1, -1.1, -12.8 |
| a period and a half a code (the deck as it stands) | committed | 3, 8, 32, 33, 64, 100 | -1.6, +0.6, +1.0, -0.6, -2.7, +0.5 | -1.4, -1.8, -0.7, -1.1, -6.1, -4.1 |

Cause: the first crossing after a switch still carries part of the previous code, through the pi's decode and the code inputs' own rise. Behind that, clk2cmos's AC-coupled input settles with a time constant of about 2.5 ns (nearly four periods), and its bias follows the pi's output waveform, which changes with the code; multi-bit moves (99 to 100) and the runts of the quadrant boundaries kick it most. The counter on the pi's own crossing also stepped twice on a boundary runt (code_errors 63 at tt), so it was dropped for fixed switch times from a short first run at code 0.

Fix: each code now holds a period and a half, so the switch follows a rising and a falling crossing in turn and both closes of every code come a period or more after its switch, and each quadrant's first code holds three periods more. The closes still read up to 2.7 ps (even) and 6.1 ps (odd) off the held codes, and the deck costs 485 CPU s at tt against 295 s at one period a code. The lane bench reports what remains as `sampling_error_ps`. A DC-coupled clk2cmos input would remove the slow part.
