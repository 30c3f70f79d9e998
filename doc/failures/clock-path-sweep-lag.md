# Clock-path sweep reads codes off their held closes

The clock-path deck holds each of the 128 phase codes for one output period in one transient. Against the same codes held still for 16 periods (`ngspice` on the deck's own netlist at `tt_27C_1v80`, schematic), the sweep read its TG closes several ps off, and the first lane run at tt (`signoff sim signoff/lane.toml lane --corner tt_27C_1v80`, first pi version) measured its TG closes 14.1 ps after the model's instant for the trained code.

| Sweep | pi version | Codes compared | Even close, sweep less held (ps) | Odd close (ps) |
|---|---|---|---|---|
| switches at fixed times, a quarter period before each rising crossing | first | 1, 2, 8, 106 | -4.3, -6.8, -9.3, -10.2 | |
| switches from a counter on the pi's rising crossing | first | 1, 2, 8 | -1.8, -1.2, -2.3 | |
| the same | second (slow clkbuf edges) | 3, 4, 7, 8 | -4.3, -6.7, -3.1, -6.7 | -9.7, +0.6, -5.3, +2.1 |
| the same, each code held two periods | second | 3, 4, 7, 8 | -1.5, -3.5, -0.6, -3.4 | -1.8, -2.6, -0.2, -1.8 |

Cause: the switches at fixed times fell too close to the next rising crossing, which then still carried much of the previous code through the pi's decode. Behind that, clk2cmos's AC-coupled input settles with a time constant of about 2.5 ns (nearly four periods), and its bias follows the pi's output waveform, which changes with the code; the decode's multi-bit transitions (3 to 4, 7 to 8) disturb it most.

Fix: a bench counter clocked by the pi's own rising crossing steps the code, so the switch follows a rising crossing at every corner and code, and each code's closes come half a period and a period after its switch. With the second pi version the error is still up to 7 ps on an even close and 10 ps on an odd one. Holding each code two periods halves it at twice the CPU, which the lane bench's budget does not hold, so the deck keeps one period a code and the lane bench reports the remaining difference as `sampling_error_ps`. A DC-coupled clk2cmos input would remove the slow part.
