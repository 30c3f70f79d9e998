Phase training
~~~~~~~~~~~~~~

The training logic owns the code of the phase interpolator, ``ph[6:0]``,
which ``rx_lane`` takes on ``ph6`` to ``ph0``. 128 codes span one period of
the 1.5 GHz clock, so a code is 5.21 ps, 64 codes are one UI and 16 codes a
quarter UI. Training places the code at the centre of the range of codes at
which the PRBS7 checker sees no error, and it does so twice: with h1 at zero
before the h1 search, and with h1 set after it. On request the same logic
scans the eye of the slicer input across one UI.

Phase step
^^^^^^^^^^

The phase step runs after offset calibration and before the h1 search, and
again after the h1 search. The shift stays at 64 throughout.

- **Coarse trials.** The code moves to ``PH_START`` and then in steps of 16
  codes. At each trial the checker is held in restart while the ramp moves
  and the settle words pass, and then gets 16 words to lock. h1 is zero.
  Because the trials are a quarter UI apart, one of every four lands well
  inside an eye, so a start at the data crossing costs one trial. A far end
  that is silent or sends no PRBS7 keeps the trials going until
  ``TIMEOUT_LOCK`` (cause 3).
- **Edges.** From the code at which the checker locked (the reference),
  each edge of the error-free range is found by bisection on the offset
  from the reference, between 0 (error-free) and 64 codes. A trial dwells 8
  words, one PRBS7 period in each half as in the h1 search, and ends at its
  first error in either half. One UI from the reference the same phase of
  the next eye delivers the neighbouring bit, which the free-running
  checker counts as wrong, so the error-free codes within a UI either side
  are contiguous and the bisection needs 6 trials a side.
- **Centre.** The code moves to the reference plus half the difference of
  the two edge offsets, rounded down, and dwells there once more. If the
  centre errs, the far end has stopped or the stream has been lost, and the
  coarse trials start again from the centre.
- **After the h1 search.** With h1 set the error-free range is wider, so
  the edges are found again about the first centre and the code is
  re-centred and checked the same way.

Each pass after the checker has locked runs under ``TIMEOUT_PHASE``
(1024 words, 10.9 µs, at reset). A far end that stops during the phase step
leaves every trial failing. The centre then errs, the coarse trials never
lock again, and training ends with cause 9. The final code, both edges and
the number of error-free codes between them are in ``PH`` and
``PH_RESULT`` (rx_ctrl registers, Register map).

Within the eye the sampled symbol does not change with the phase, so the
free-running checker keeps its bit alignment, and beyond the eye's edges it
counts errors until the phase comes back. A code and the same code one turn
later are the same interpolator setting, but the clock has gained or lost a
whole period between them, so the deserialised stream slips by two bits
against the checker. The ramp takes the short way round, so every
move of the phase step stays below half a turn: a move from one side of
the reference to the other first goes to the reference (see the failure
note on phase moves of more than half a turn). The moves are then at most
63 codes, and only the coarse trials, which seed the checker again, go
round the turn.

Phase ramp
^^^^^^^^^^

Every code change goes through one ramp, ``ph_ramp``, on ``clk_187``. It
takes the target from the ``clk_94`` logic into its own register and moves
``ph`` at most two codes a ``clk_187`` cycle, the short way round (code 127
to code 0 is one step, and a target exactly half a turn away is reached
downwards). The same clock drives the deserialiser's divider and
``rx_ctrl``, and a jump of n codes shortens one half period by up to
5.21n ps. Two codes a cycle keep every half period within 10.4 ps of
nominal, which leaves the divider no room to slip.

The ramp keeps the remaining distance in a register, so that no cycle holds
a subtraction and a step in series (see the failure note on the ramp's
setup at the slow corner). A new target costs two cycles, one for the
register that takes it into ``clk_187`` and one in which the distance is
worked out, and then the code moves. A 16-code move ends 10 ``clk_187``
cycles (53 ns) after the target changes. Before its settle words the phase
step waits for the ramp by the largest move of each kind: 5 words for a
coarse step, 9 for half a UI (the first trial of each side and the move to
the centre), and one word for every eight codes of the bisection's
interval, or every four codes back to the reference, plus two.

``rst_n`` sets ``ph`` to its reset value (0) at once. The divider may slip
then, which costs nothing, because training starts again after the release
and the checker seeds itself anew. The logic bench checks on every
``clk_187`` edge while ``rst_n`` is high that no move exceeds two codes.

Eye scan
^^^^^^^^

Writing ``CTRL.SCAN`` while training is idle runs the eye scan. It keeps
the trained trims and h1 codes and visits every fourth code across one UI
about the trained code, ``PH + 4 (k - 8)`` for k from 0 to 15. At each point
the h1 search's bisection runs on the shift alone, with h1 held at the
trained code. A trial shift fails on any error of either half, so each
point holds the largest shift code at which both halves were error-free,
or 0 when a bit was wrong at zero shift. The results are in ``EYE_0`` to
``EYE_3``, one byte a point. Afterwards the code and the shift return to
their trained values and ``STATUS.SCAN_DONE`` is set. The scan takes
18.8 µs at ``ss_m40C_1v71``, during which the received words carry errors.

.. image:: eye_scan_ss_m40C_1v71.png
   :alt: largest error-free shift of the RTL's eye scan against the model's opening above the thresholds over one UI at ss_m40C_1v71

The markers are the scan of the RTL at ``ss_m40C_1v71`` (the eye scan case
of ``python3 tb/logic_bench.py --records build/work/rtl --eye-plot
doc/eye_scan_ss_m40C_1v71.png``, Icarus), with the shift codes in mV by the
record's shift step. The line is the model's eye from the record's cursors
at each code: the least distance of a one above its threshold, with the
trained trims and h1 codes, no noise and the symbol alignment of the
trained code. Every point lies within one shift step of the model's
largest error-free shift.

Training time and results
^^^^^^^^^^^^^^^^^^^^^^^^^

The figures below come from development front-end records, not yet from
``make frontends``. Each corner's model bench (``signoff sim
signoff/lane.toml model --corner CORNER``) gave its CTLE response, and the
pulse was sampled at ``centre + (c - C) T / 128`` for code c, with T the
clock period and C a centre code chosen for each corner (64, 100, 20 and
122) so that the eye sits in different quadrants and across code 127 to 0
at ff_m40C_1v89. The code-to-phase map is therefore linear, not the
interpolator's measured one. The records were written under
``build/work/rtl`` and are not committed.

.. list-table:: Training on the development records (RTL on Icarus, words generator in the loop)
   :header-rows: 1

   * - Corner
     - Training, seed 1, µs
     - Training, seed 11, µs
     - Phase step, seed 11, µs
     - Trained code
     - Centre code
     - Edges
     - Error-free codes
   * - tt_27C_1v80
     - 33.0
     - 33.7
     - 6.1
     - 0
     - 64 (0)
     - 101, 28
     - 56
   * - ss_100C_1v71
     - 33.6
     - 35.4
     - 6.0
     - 100
     - 100
     - 72, 1
     - 58
   * - ss_m40C_1v71
     - 34.2
     - 34.0
     - 6.0
     - 20
     - 20
     - 119, 49
     - 59
   * - ff_m40C_1v89
     - 31.4
     - 30.3
     - 6.0
     - 122
     - 122
     - 96, 21
     - 54

Seed 1 is the model bench's training (``python3 tb/train.py --frontend
RECORD --out DIR --seed 1``) and seed 11 the logic bench's ordinary cases.
Every time is from the release of ``rst_n`` to ``train_done``, and all lie
within the specification's 50 µs and the 40 µs design target. Without the
phase step the model bench gave 24.9 to 31.3 µs. The phase step (coarse
trials, both passes of the edges and both centres) takes 6.0 to 6.1 µs of
it, and the h1 searches change by up to 2 µs with the phase at which they
run.

An eye centre repeats every UI with the halves swapped, so a trained code
64 codes from the record's centre code is as good as the centre code
itself. At tt_27C_1v80 the first coarse trial, code 0, locked in the eye
one UI before code 64, and training stayed there.

The logic bench (``signoff sim signoff/lane.toml logic`` with
``LOGIC_RECORDS=build/work/rtl``) ran 24 cases with 205 checks and no
failure, in 101 CPU s (101 s of wall time). The reset test (``signoff sim
signoff/lane.toml reset``) now lets the first training run until the phase
step and resets it there, while the ramp moves, and counted no unknown
output bit over 1157 samples in 2.8 CPU s. The phase cases are:

- ordinary training at each corner's record, with the trained code within
  2 codes of the record's centre code (modulo one UI) and h1 checked
  against the model's window at the phase of the h1 search;
- a start in each quadrant of the code, the one in the crossing's quadrant
  at the data crossing itself, where the first trial does not lock and the
  next one, 16 codes on, does (starts 8, 40, 72 and 96 at tt_27C_1v80);
- an eye turned to centre code 124, so that the edge search and its range
  run across code 127 to 0;
- the eye scan at ss_m40C_1v71 against the model, after which the codes are
  back at their trained values and the checker counts no error;
- a far end that stops 40 words into the phase step (cause 9, 10.5 µs
  after it stops, and the h1 search never starts);
- reset in the middle of the phase step, with ``ph`` back at 0 at once and
  training completing after the release;
- the phase step's time-out and the PH, PH_START and PH_RESULT registers,
  including overrides that reach the pins through the ramp;
- on every case, no phase move over two codes in a ``clk_187`` cycle.

The planted fault (offset calibration counting the ones of the whole word)
still fails the bench: on a copy of the tree under ``build/work/rtl`` with
the patch applied, the known-offset case fails with cause 1 and the bench
counts 108 failed checks.

With the phase step, the ramp and the eye scan the routed ``rx_ctrl`` has
6974 cells and 53140 µm² (4780 and 35643 before), and every flow row is
met (``signoff sim signoff/lane.toml flow``, OpenROAD flow on the RTL): setup
slack 0.523 ns and hold slack 0.408 ns at the slow library corner, 1.473 ns
and 0.116 ns at the fast one, no routing and no antenna violation. The run
took 1617 CPU s and 738 s of wall time on three cores, with other jobs on
the machine. The flow needed three changes for the larger block, each in
its failure note: a core margin of 2 µm, the antenna repair after detailed
routing in our own hook, and a ramp that holds its distance in a register.
