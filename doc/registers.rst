rx_ctrl registers
=================

The training logic has an APB slave on ``clk_94`` with no wait states, so
``pready`` is always high. Addresses are byte addresses of 32-bit registers,
and bits not listed read as zero. A transfer completes with ``pslverr`` and
changes nothing when it goes to an unmapped or unaligned address, writes a
read-only register, or writes a code register while training runs.

Training starts when ``rst_n`` is released and again on every write of
``CTRL.START``, which also restarts a training in progress. The registers
can be accessed from the third ``clk_94`` rising edge after ``rst_n`` is
released, because both clock domains release their reset through a
two-stage synchroniser.

Once training has ended, every code can be overridden by writing its
register, and the outputs follow at the next ``clk_94`` edge. A read always
returns the code on the output pins, so the trained codes can be read,
changed and written back. Training overwrites the codes when it runs again.
The phase code is the exception: ``ph`` is a ``clk_187`` output that
reaches a written code through the phase ramp (two steps a ``clk_187``
cycle, the short way round), so PH reads the code that the ramp is moving
to, and the pins reach it within 17 words.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 16 46 14 16

   * - Address
     - Name
     - Fields
     - Access
     - Reset
   * - 0x00
     - CTRL
     - [0] START: start or restart training.
       [1] CLEAR: clear both error counters.
       [2] SCAN: run the eye scan, when training is idle (ignored with
       START).
     - write, reads 0
     - 0
   * - 0x04
     - STATUS
     - [0] BUSY. [1] DONE, as ``train_done``. [2] FAIL, as ``train_fail``.
       [3] LOCKED, PRBS7 checker locked. [7:4] CAUSE (below).
       [11:8] FLAGS, slicers whose share of ones never crossed one half
       (bit 8 ea, 9 eb, 10 oa, 11 ob). [15:12] PHASE (below).
       [16] SCAN_DONE: the eye scan has finished since the last SCAN or
       START.
     - read
     - 0
   * - 0x08
     - TRAIN_TIME
     - [15:0] ``clk_94`` cycles from the start of training to done or
       fail, saturating
     - read
     - 0
   * - 0x0C
     - CONFIG
     - [3:0] SETTLE: words discarded after every code change and after the
       release of ``cal`` and the force, before words are counted
     - read, write
     - 6
   * - 0x10
     - TRIM
     - [4:0] TRIM_EA. [12:8] TRIM_EB. [20:16] TRIM_OA. [28:24] TRIM_OB.
       Offset binary, 16 is zero, a higher code raises the threshold.
     - read, write when idle
     - 16 each
   * - 0x14
     - H1
     - [4:0] H1_E. [12:8] H1_O.
     - read, write when idle
     - 0
   * - 0x18
     - SHIFT
     - [6:0] SHIFT, offset binary, 64 is zero and is the service value
     - read, write when idle
     - 64
   * - 0x1C
     - CALFORCE
     - [0] CAL. [1] FORCE_EN_E. [2] FORCE_VAL_E. [3] FORCE_EN_O.
       [4] FORCE_VAL_O.
     - read, write when idle
     - 0
   * - 0x20
     - RESULT_E
     - [6:0] FINAL_SHIFT, the largest shift code at which the even half
       had an error-free h1 code while the odd half made no error.
       [12:8] RANGE_LOW and [20:16] RANGE_HIGH, the error-free h1 codes at
       that shift.
     - read
     - 64, 0, 0
   * - 0x24
     - RESULT_O
     - The same for the odd half.
     - read
     - 64, 0, 0
   * - 0x28
     - ERRORS_E
     - [23:0] errors of the even bits while the checker is locked,
       saturating. Cleared by CTRL.CLEAR and by the start of training.
     - read
     - 0
   * - 0x2C
     - ERRORS_O
     - [23:0] the same for the odd bits.
     - read
     - 0
   * - 0x30
     - TIMEOUT_CAL
     - [15:0] words allowed for offset calibration
     - read, write
     - 2000
   * - 0x34
     - TIMEOUT_LOCK
     - [15:0] words allowed for the checker to lock after calibration
     - read, write
     - 1024
   * - 0x38
     - TIMEOUT_SEARCH
     - [15:0] words allowed for each h1 search of one half
     - read, write
     - 2000
   * - 0x3C
     - TIMEOUT_PHASE
     - [15:0] words allowed for each pass of the phase step after the
       checker has locked: both edges, the centre and any lock again
     - read, write
     - 1024
   * - 0x40
     - PH
     - [6:0] PH, the phase interpolator code, 128 codes a clock period
       (5.21 ps a code, 64 codes a UI)
     - read, write when idle
     - 0
   * - 0x44
     - PH_START
     - [6:0] code of the first coarse trial, read when training starts
     - read, write
     - 0
   * - 0x48
     - PH_RESULT
     - [6:0] EDGE_LOW and [14:8] EDGE_HIGH, the last error-free codes
       either side of the trained code at zero shift with h1 set.
       [22:16] RANGE, the error-free codes from EDGE_LOW up to EDGE_HIGH
       (modulo 128).
     - read
     - 0, 0, 0
   * - 0x50 to 0x5C
     - EYE_0 to EYE_3
     - Eye scan results, four points a register, a byte each: point
       4n + k in bits [8k+6:8k] of EYE_n. Point k (0 to 15) is the phase
       code PH + 4 (k - 8) at the scan, and holds the largest shift code
       (64 to 127) at which both halves were error-free with the trained
       h1 codes, or 0 when a bit was wrong at zero shift. They read 0
       until a scan has finished since the last START.
     - read
     - 0

A word is one ``clk_94`` cycle (10.67 ns). SETTLE must be at least 4 with
the model's deserialiser latency of two 16-bit words, so the reset value
leaves two words of margin. After a phase move the settle words start once
the ramp has arrived.

Status fields
-------------

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - PHASE
     - Meaning
   * - 0
     - idle, before the first training
   * - 1
     - offset calibration
   * - 2
     - release of ``cal`` and the force, in-flight words discarded
   * - 3
     - coarse phase trials until the PRBS7 checker locks
   * - 4
     - h1 search of the even half (twice, see below)
   * - 5
     - h1 search of the odd half
   * - 6
     - done
   * - 7
     - failed, with CAUSE
   * - 8
     - phase step: edges of the error-free phase range and its centre
       (before and after the h1 searches)
   * - 9
     - eye scan

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - CAUSE
     - Meaning
   * - 0
     - none
   * - 1
     - a slicer's share of ones never crossed one half within the trim
       range (FLAGS names it)
   * - 2
     - calibration time-out
   * - 3
     - lock time-out: the far end is silent or does not send PRBS7, so no
       coarse phase trial locks the checker
   * - 4
     - h1 search time-out
   * - 5, 6
     - even, odd half: no error-free h1 code at zero shift
   * - 7, 8
     - even, odd half: an error-free h1 code at the largest shift, so the
       eye is taller than the shift range
   * - 9
     - phase step time-out: after the checker had locked, the centre of
       the phase range could not be found error-free within TIMEOUT_PHASE
       words (a far end that stops during the phase step)

The even half is searched first with the odd half's h1 at zero, then the odd
half, then the even half again with both h1 codes set. RESULT_E holds the
second even search. A trial shift at which the other half errs counts as
failing, so FINAL_SHIFT is the lower of the two halves' vertical eye
openings at the sampling phase, in shift steps. On a failure the shift
returns to 64 and ``cal`` and both force enables are released, and the
phase code stays where the failure found it.

The eye scan keeps the trims and h1 codes, moves the phase code and the
shift, and returns both to their trained values at the end. While it runs
the received words carry errors, BUSY is set and the code registers refuse
writes. It takes about 19 µs, and TRAIN_TIME does not count it.
