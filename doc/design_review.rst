Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the specification, the plan and the locked limits. They worked by reading and hand calculation, with no circuit simulation. A second reading of the plan, also without simulation, added the cases S1 to S6. Each finding below keeps its failing case, the fix now in the design, and the test or run that covers it. No requirement or limit was eased to answer a finding.

The column "Status" says whether the covering test or run exists and passes in this tree. "to come" means the covering test is not built yet, and the item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Slow corner, 585 to 600 MHz, 45 % input duty, duty code 0 during the coarse MSB trial. Sampling taps on the rising edge alone reads 000 (short) for a line delay of 2.0T to 2.07T, and the loop locks at two periods with phases at 0, 180, 0 and 180 degrees.
     - blocker
     - Taps 1 to 3 are sampled on both edges of tap 0 (six flops). The decode gives short only below 0.94T, long only above 1.2T, in range from 2T/3 to 4T/3, for every duty from 30 to 70 % and every delay below 4T. The range check stays armed in every state.
     - Decode sweep over duty 30 to 70 % and delay 0 to 4T (``tests/test_model.py``); logic-bench starts at 2.0 to 2.07T with 45 % and 55 % duty; the model's cold lock at slow, 600 MHz, 45 % duty.
     - below
   * - R2
     - Slow corner, 600 MHz, 45 % duty. A trial near 2T puts about 0.87 ns in each stage, longer than the 0.75 ns high pulse, so taps 2 to 4 stop, read as short, and the search climbs further into the dead zone.
     - blocker
     - A tap 4 activity flop reads long when no edge came in a controller cycle. A stopped line (000/000 or 111/111) decodes as long. The top code at slow is budgeted under 3.5T at 600 MHz.
     - Line bench figure ``top_delay_t600`` at each corner; logic-bench and model cases with a stopped tap 4; a cold start at slow, 600 MHz, 45 % and 35 % duty in the model.
     - below
   * - R3
     - Locked at 450 MHz, input gated for 1 ms with 40 °C drift. ``lost`` rises after ``clk_ctl`` has stopped and is missed, ``locked`` stays high. TSPC nodes leak in standby at slow, 125 °C and clock the controller with slow ramps.
     - blocker
     - ``lost`` is sticky in ``loss_detector`` until the controller clears it and clears ``locked`` at once. A separate ``idle`` holds div4 in reset, released through a static synchronizer on tap 0.
     - div4 bench with the input stopped for 10 µs at slow and at the fast-hot crossing; logic-bench cases with ``clk_ctl`` from the gated input.
     - below
   * - R4
     - Fast corner, 450 MHz, burst ends at cycle 45, before the first lock. Relock keeps unfinished codes and walks about ten coarse steps with 45 % duty on every phase.
     - major
     - A ``calibrated`` bit, set only after a complete cold sequence. Without it a restart runs the cold sequence. Relock falls back to the cold sequence when no checked code reads in range or no lock comes in 200 cycles. Neighbour codes clamp at 0 and 31.
     - Logic-bench cases with the input stopped at cycles 40, 60 and 120, and with reset released while the input is stopped.
     - below
   * - R5
     - Typical, 600 MHz. Sense loads on the serializer outputs (averager, monitor XOR) make clk_180 about 84 ps late.
     - blocker
     - An identical sense buffer on each of taps 0 to 4, the detectors on the sense buffers, each with the same load. The 40 fF outputs carry nothing else.
     - Spacing bench with the sense buffers and their loads in place; the line bench and the loop deck load every tap alike.
     - below
   * - R6
     - Tap 0's slew follows the process corner while the stage outputs follow the period, adding 6 to 17 ps to the last gap and up to 9 ps of detector offset.
     - major
     - A replica stage 0 on the same codes drives tap 0.
     - Spacing bench at all three corners; bbpd bench with real tap 0 and tap 4 edges.
     - below
   * - R7
     - Slow, 600 MHz. The averager settles too slowly for 20-cycle steps and the binary legs compress, so the duty search ends 0.8 to 1.0 % off and the range at fast is short.
     - major
     - Three-section averager, waits graded by step size and set at slow, one redundant step and a final rounding step, 7-bit magnitude code with at least ±180 ps at fast and at most 4 ps a step at slow.
     - rx_dcc bench (range and step at each corner); the duty rows; the model's duty search time at slow.
     - below
   * - R8
     - Fast, 450 MHz. 40 °C of drift is 2.6 to 3.7 coarse steps, so a relock that checks one coarse code either side needs a long fine walk and misses 2 µs.
     - major
     - Fine range of at least three coarse steps (8-bit fine bank). After the coarse check the fine code is found by successive approximation. The 40 °C drift must stay within one coarse step plus half the fine range.
     - Line bench drift figure at each corner; the relock row in the model.
     - below
   * - R9
     - The loop delay is three cycles, so one fine step a cycle gives a five-step limit cycle, 4 to 5 ps on the line.
     - major
     - Once locked, one fine step per four cycles on a four-decision vote, which keeps the limit cycle within two steps.
     - Dither row from the loop bench; logic-bench check of the step rate in lock.
     - below
   * - R10
     - A coarse carry in lock with a fixed N jumps the last gap by 5 to 10 ps, and binary coarse bits switching with skew move an edge in flight by about 11 ps.
     - major
     - N is measured after the coarse search by fine successive approximations at coarse and coarse + 1, kept through standby. Carries in lock are rare because the fine range is three coarse steps.
     - Line bench carry disturbance; logic-bench carry case.
     - below
   * - R11
     - The whole transistor deck at 150 controller cycles takes 12 to 40 minutes a run, and closed-loop mismatch samples would take 18 to 60 CPU hours.
     - major
     - Loop runs start from preset codes with a small phase error. Spacing samples are composed from open-loop transients at the lock codes. Duty runs start a few steps from the final code.
     - Measured run times below and in the CI log.
     - below
   * - R12
     - A comparator offset sigma of 2 mV leaves the duty and monitor budgets short.
     - minor
     - The comparator is chopped, and the monitor's threshold step is at most 0.5 pp.
     - Spacing and monitor mismatch rows; comparator bench.
     - below
   * - R13
     - The plan's note on how far duty moves the range boundaries was wrong.
     - minor
     - Replaced by the both-edge decode table.
     - The decode test of R1.
     - below

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Cold start at -40 °C, 450 MHz, 45 % input duty, then the die warms to 125 °C while locked. The duty code is never changed after its search, so the receiver's shift drifts by about 17 ps and the duty error exceeds 2 %.
     - major
     - After the search the duty loop keeps stepping the duty code by one, slowly, during tracking and after each relock.
     - Logic-bench case with duty drift after lock.
     - below
   * - S2
     - A comparator offset of 12 mV (1.0 % duty) puts a window around 50 % in which the two chop polarities disagree, so a chopped one-bit search can stop anywhere in it.
     - major
     - The duty search finds the code at which the decision flips for each chop polarity and applies their mean.
     - Logic-bench case with a comparator offset; comparator bench under mismatch.
     - below
   * - S3
     - A cold sequence interrupted by a gated input after its coarse and fine searches but during the duty search leaves ``calibrated`` set from the earlier sequence, so the next start relocks with a trial duty code.
     - major
     - ``calibrated`` is cleared whenever a cold sequence starts and set only when the coarse, fine, N and duty searches have all finished.
     - Logic-bench interruption case.
     - below
   * - S4
     - Standby at coarse k, fine 250, then cooling that needs 200 more fine steps. Relock reaches only k + 1, fine 255, the 200-cycle limit expires and the cold sequence runs, about 4.9 µs.
     - major
     - At relock the kept codes are first converted with N so that the fine code lies within half a coarse step of 128.
     - Logic-bench relock case from a fine code near an end; the relock row in the model.
     - below
   * - S5
     - A 10 ns input gap, under the loss detector's timeout, empties the line, so the sampler reads short at the first edge and the controller discards a correct lock.
     - major
     - During tracking and lock the coarse search restarts only after the same short or long verdict in four consecutive controller cycles.
     - Logic-bench case with 10 ns gaps at all four divider positions.
     - below
   * - S6
     - An input gap just as long as the loss timeout lets ``idle`` reset div4 about 100 ps after the returning edge has raised ``clk_ctl``, cutting a controller clock pulse short.
     - major
     - A mutual-exclusion element between ``idle`` and tap 0 ahead of div4 passes each edge whole or blocks it until the synchronized release.
     - Row ``clock_restart_pulse`` of the project's configuration: the div4 bench's shortest ``clk_ctl`` high pulse with ``idle`` rising as tap 0 returns.
     - below

Findings of the review of the first transistor loop
---------------------------------------------------

The landed loop was read as a designer would read it, its controller was run on extra cases in the logic bench's analog model, and two short transistor runs were made at typical. Each finding was shown by a run or by arithmetic on the landed files.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R14
     - The line bench stood for every detector input with one small inverter, while each top-level tap carries about 80 fF more gate. It reported 656 MHz at slow where the top level reached one 600 MHz period only near coarse 0, fine 17 (about 1 % of margin).
     - blocker
     - The line bench loads its taps from the same cells as the top level. The bottom codes must reach 650 MHz and the top codes at most 415 MHz on those loads at every corner and crossing.
     - Own rows ``range_high_margin`` and ``range_low_margin`` on the line bench; the load test in ``tests/test_top_loads.py``; the line bench at the crossings; the loop at slow, 600 MHz.
     - below
   * - R15
     - Every code line was an ideal source, while the fine MSB alone carries about 2.6 pF of MOS-capacitor channel over five stages. Driven by a kit buffer, the supply of the code lines bounced and the output gaps moved by up to 0.87 ps.
     - major
     - Transistor code drivers with local decoupling between the controller's outputs and the banks, in the circuits and so in every bench that includes the line.
     - Spacing, jitter, power and loop benches on the top level with the code path; the ``update`` bench.
     - below
   * - R16
     - With all 13 code bits switching within 50 ps at typical, 600 MHz, stage 3 ran 54 ps long and stage 4 69 ps short in the switching cycle, with ``locked`` high.
     - blocker
     - Each inverter half takes a new code only in the quiet time of its own node, through a small register loaded from the line (amended by R26 and R27).
     - An own row ``update_hit`` on an ``update`` bench (one fine step, 127 to 128 and a carry, 450 and 600 MHz, every corner, bus phase swept over a period); the dither row.
     - below
   * - R17
     - The stage's mid-node dummy copied buffer sizes that have since grown, so the two halves saw different loads and each stage distorted the duty (about 0.2 % a stage in the landed loop at typical, 600 MHz).
     - major
     - The mid-node dummy is derived from the same load cells as the taps. Each stage's duty distortion on top-level loads is at most 0.3 % at every corner.
     - Own row ``stage_duty_distortion`` on the line bench; the duty rows on every phase.
     - below
   * - R18
     - The cold-lock and relock rows judged a Python copy of the controller whose duty search, choice of N and lock start differ from the RTL's. Cold lock read 2.93 µs at every corner.
     - major
     - The rows come from the RTL controller closed around the analog model fitted at the corner.
     - Rows ``cold_lock`` and ``relock`` from the ``model`` bench.
     - below
   * - R19
     - Slow, 600 MHz locks near coarse 0, fine 17. The N search at coarse 1 clamped at fine 0 and read 17 instead of about 98.
     - major
     - N is measured on the side where both fine codes stay in range, and a search that ends at a fine end gives no N.
     - Logic cases locking near fine 17 at coarse 0 and near fine 240 at coarse 31.
     - below
   * - R20
     - The duty search waited for a 40 ns averager, which is 61 ns at slow, so 69 % of a step was left to settle at the last unit decision.
     - major
     - Waits from the slow corner's measured time constant, settling to half a step.
     - Duty rows at slow; the model's cold lock at slow.
     - below
   * - R21
     - Locked at 600 MHz, the input steps to 450 MHz with no gap. The line is then 0.75T and in range, so the loop walked one fine step a cycle and needed about 5 µs.
     - major
     - A loss of lock with the input running starts a warm search (amended by R30).
     - Logic cases retuning 600 to 450 MHz and 450 to 600 MHz without a gap.
     - below
   * - R22
     - At fast the line drifts 4.2 coarse steps over 40 °C. A relock from (30, 96) fell back to the cold sequence and took 4.71 µs.
     - major
     - When the three checked coarse codes read the same side, the check walks on in that direction until the detector flips (timing amended by R28). A failed relock falls back to the warm search. The relock figure is the worst over drift direction and kept-code position.
     - Row ``relock`` from the worst kept codes; logic case with drift beyond one coarse code.
     - below
   * - R23
     - The fine range is 2.4 to 4.0 coarse steps over corners and temperature, so the cold sequence's N can be 20 % off after drift, and a carry then jumps the line by about 16 fine steps.
     - major
     - N is corrected after each carry from the fine code's settled move (amended by R29).
     - Logic case with N 20 % off after lock; the carry in the ``update`` bench.
     - below
   * - R24
     - CI took 65 minutes with rows still to come. Each transistor loop run took 24 to 31 CPU minutes.
     - major
     - Each new row takes the shortest honest run.
     - Measured run times below.
     - below
   * - R25
     - Lesser findings. The flow's constraints said the detector retimes on ``clk_ctl``. The tap-sampler and detector benches use ideal clocks. The spacing budget allowed two fine steps of dither against 3.2 ps seen. The locked dither at 450 MHz was 8.4 ps at typical and 11.4 ps at fast, unexplained.
     - minor
     - The constraints describe the retimed ``up`` as it is. The dither at 450 MHz is examined on the ``update`` bench.
     - The flow's constraints; the ``update`` bench; the dither row.
     - below

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R26
     - Registers clocked from the line every T/4 sample a code bus that changes once a controller cycle at a time that spreads 2.2 times over the corners. A register loading mid-change reads 127 to 128 as 0 or 255 and moves a stage by about 31 ps.
     - blocker
     - A holding register takes the bus once a controller cycle. The line's registers load from it in one chosen period, through an enable that starts from the divider's state and passes from stage to stage.
     - ``update`` bench with the bus phase swept over a whole period.
     - below
   * - R27
     - A load path of ordinary logic spreads from about 205 ps at fast to 480 ps at slow, and no fixed tap fits that into a quiet window of a few hundred picoseconds.
     - major
     - One register an inverter half, loaded in its own node's quiet time, with the instant taken from the line itself.
     - Row ``update_hit`` at 450 and 600 MHz at every corner.
     - below
   * - R28
     - Fast, 450 MHz, 40 °C of drift. The walk needs up to four codes past the three checks, the 200-cycle limit fires first, and the warm search brings the relock to 3.6 µs.
     - blocker
     - The time-out counts lack of progress. Walk trials take two decisions. The fine search after relock is shortened.
     - Row ``relock`` at fast from the worst kept codes; the logic case with drift beyond one coarse code.
     - below
   * - R29
     - At slow an N error of three codes moves every stage by 1 ps at a carry and clk_270 by about 3 ps.
     - major
     - N is averaged to within half a code after each carry, the warm search measures it again, and a carry that would still break the update row is spread over the stages.
     - ``update`` bench's carry; logic case with N 20 % off.
     - below
   * - R30
     - A retune from 600 to 450 MHz at 45 % input needs 111 ps of shift where 83 ps is kept, and a gap during a warm search relocked from trial codes.
     - major
     - The warm search reruns the duty search from the kept code and ``locked`` waits for it. A ``codes_valid`` flag sends a gap during any search to the warm search.
     - Logic cases retuning at 45 % and 55 % input duty, and a gap during a warm search.
     - below

Findings of the review of the corner repairs
--------------------------------------------

The landed corner work was read as a design review: the netlists, the update, jitter, spacing, duty and model benches, the RTL and its logic bench, the pending list and the README's figures. A clean clone's CI was run, extra controller cases were run in the logic bench's own model, and the interfaces between the blocks were searched for faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R31
     - The jitter row was measured at duty code 0 with an exact 50 % input. The receiver carries about 1.0 of the 1.07 ps at slow, and the DAC legs that a 45 % or 55 % input needs (about 111 ps of shift at 450 MHz) copy their bias noise into the ramps.
     - major
     - The jitter bench runs at slow, 450 and 600 MHz, at the corrected duty codes of 45 % and 55 % input, with the DAC legs and their bias noise in the deck, and prints the worst.
     - Rows ``jitter`` and ``jitter_stretch``.
     - below
   * - R32
     - Spacing under mismatch was judged at typical only, while the static spacing at slow is 0.68 degrees against 0.40 at typical. The figure allowed two fine steps of dither where the loop runs show 4.1 to 4.4 ps peak to peak at 600 MHz.
     - major
     - The row takes 30 samples at typical, slow and fast. The dither is handled as the README's spacing paragraph states.
     - ``spacing_mismatch`` at three corners.
     - below
   * - R33
     - The code bits reached the banks with the routed controller's skew. A many-bit fine change with a few hundred picoseconds of skew passes through transient codes (127 to 128 read as 0 or 255 moves a stage by about 31 ps).
     - major
     - A holding register beside the code drivers, clocked from a local copy of ``clk_ctl``, so every bit changes within the register's own spread.
     - The ``update`` bench driven through a bus with the flow's skew.
     - below
   * - R34
     - After an input retune that the loss detector does not see, ``locked`` stayed high for about 80 controller cycles (530 ns) with the line a third of a period off.
     - major
     - A fast loss check beside the window's share drops ``locked`` within 16 controller cycles. The fine loop then steps every cycle, and the warm search starts only when tracking cannot reach the lock.
     - Logic cases of retunes without a gap, a 5 % line step in lock and 20,000 locked cycles with the detector's noise.
     - below
   * - R35
     - A gap during relock threw the kept codes away. Bursts shorter than a relock, each ended by a gap, left the last relock at 2.9 us against 2 us.
     - major
     - The last locked codes are kept apart from the trial codes, and a gap during relock starts the relock again from them.
     - Logic case of repeated short bursts.
     - below
   * - R36
     - The relock model drifted the line only. A clock stopped high or low leaves the duty averager near a rail, the receiver drifts too, and no row checked the duty when ``locked`` rises.
     - minor
     - Relock cases with the input stopped high and low and the receiver's drift, with the duty error checked when ``locked`` rises.
     - Logic relock cases and the ``relock`` row.
     - below
   * - R37
     - The duty rows printed no figure at 4 of 12 points, where the corrected code lay closer to the detector's threshold than the averager still settled, and the bench ran outside the sign-off.
     - major
     - The bracket widens to the nearest codes whose settled decisions differ, each phase is judged at both ends, the worst is printed, and the bench runs in the sign-off.
     - ``duty_low`` and ``duty_high`` at every corner in CI.
     - below
   * - R38
     - Doing coarse carries only before lock and at relock was weighed against the carry hit. A carry suppressed in lock pins the fine code and sends the loop to the warm search mid-burst, which is worse than the hit.
     - recorded
     - None now. The update row stays pending after its three recorded attempts, and the fine code is centred at every lock and relock, so carries stay rare.
     - The ``update`` row, pending with its best figure.
     - below

Status of the covering tests
----------------------------

The status below is for this tree, from the runs named in the README's results table. Items that are still to come stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Id
     - Covering test or run in this tree
     - Status
   * - R1
     - ``tests/test_model.py`` sweeps the decode over duty 30 to 70 % and delay up to 4T against the table; the logic bench case ``beyond`` starts at 2.00, 2.03 and 2.07T with 45 % and 55 % duty; the model bench starts the RTL cold at 600 MHz with 45 % input duty at every corner.
     - passes; the model's cold starts lock at one period at every corner
   * - R2
     - Line bench figure ``top_delay_t600`` (3.42 at slow, under 3.5); tap_sampler bench dead-line case (reads inactive at every corner); logic-bench case ``stopped``; the model bench's cold start at 600 MHz with 35 % input duty.
     - passes; at fast the 35 % start raises ``duty_fault`` as it must
   * - R3
     - div4 bench restart after idle; a 10 µs standby at slow and at fast, 125 °C, 1.14 V was run by hand outside CI; logic-bench cases with ``clk_ctl`` from the gated input.
     - passes; the standby case is not a CI bench yet
   * - R4
     - Logic-bench cases ``early_loss`` (input stopped at cycles 40, 60 and 120) and ``reset_stopped``.
     - passes
   * - R5
     - Spacing bench with the sense buffers and their averager loads on every tap.
     - passes at every corner
   * - R6
     - Spacing bench at all three corners; the replica stage 0 is in the line.
     - passes; a bbpd run with the real line taps is to come
   * - R7
     - rx_dcc bench: range and step at each corner; the averager bench's time constant; the model bench's cold lock with duty correction.
     - with the steered DAC the step is 3.89 ps at slow and the falling-edge range 174.7 ps at fast, short of the ±180 ps budget (``receiver_range_fast`` in the pending list); duty rows outside the sign-off
   * - R8
     - Model bench drift in coarse steps at each corner and the relock row, now with the relock walk of R22.
     - the drift at fast is 3.7 coarse steps, beyond the 3.0 that one code either side and half the fine range cover, and the walk takes it: relock 1.64 µs at fast, worst over drift direction and kept-code position
   * - R9
     - Loop bench ``dither_pp_ps``; logic-bench case ``rate``.
     - step rate passes; the whole transistor runs' dither was above the 3 ps stretch goal, and most of it at 450 MHz was the 50th-of-a-period time step (6.9 ps of spread at fixed codes, fast, 450 MHz, against 0.02 ps at a 100th); the loop bench now steps at a 100th
   * - R10
     - Logic-bench case ``carry`` (1.0 ps jump in the model); the ``update`` bench's carry, with the code registers.
     - logic case passes; the carry on transistors misses ``update_hit`` (see R16)
   * - R11
     - Measured CPU times, listed in the README.
     - recorded
   * - R12
     - Comparator bench (offset in both chop states); spacing mismatch row; own row ``duty_detector_mismatch`` (30 samples).
     - the duty detector under mismatch misses after three attempts (0.53 % at three sigma against 0.3 %, 30 of 30 samples, with the sense buffer on the output buffer's first stage); the comparator is now the largest share; monitor to come
   * - R13
     - The decode test of R1.
     - passes
   * - S1
     - Logic-bench case ``duty_drift``.
     - passes
   * - S2
     - Logic-bench case ``chop`` with a 1 % comparator offset; own row ``duty_detector_mismatch``.
     - the logic case passes; the detector under mismatch misses (see R12)
   * - S3
     - Logic-bench case ``interrupted``.
     - passes
   * - S4
     - Logic-bench case ``centering``.
     - passes
   * - S5
     - Logic-bench case ``gaps`` (10 ns gaps at all four divider positions).
     - passes
   * - S6
     - Row ``clock_restart_pulse`` (div4 bench, every corner): shortest ``clk_ctl`` high pulse with ``idle`` rising from 200 ps before to 200 ps after the returning edge.
     - passes (3.27 ns at slow against 3.33 ns nominal)
   * - R14
     - Own rows ``range_high_margin`` (at least 650 MHz) and ``range_low_margin`` (at most 415 MHz) on the line bench with the top level's tap loads, at every corner and, outside CI, at the four crossings; ``tests/test_top_loads.py`` fails if the line bench's tap loads differ from the top level's.
     - passes: 945, 662 and 1287 MHz and 273, 175 and 409 MHz at typical, slow and fast
   * - R15
     - Transistor code drivers with 20 pF of local decoupling inside the line (``circuits/code_driver.spice``), so every bench that drives codes drives them; line, spacing and jitter benches rerun with them.
     - done; the line's figures move by under 0.6 %, spacing at typical 0.480 degrees (0.402 before)
   * - R16
     - An ``update`` bench with row ``update_hit``. Line-clocked registers were built and measured 2.5 ps (typical, 600 MHz), 8.9 ps (typical, 450 MHz), 13 ps (fast, 450 MHz) and 62 ps (slow, 600 MHz) on the carry.
     - missed; the registers were taken out of the line, and with the code drivers the carry moves an edge by 14.2 to 58.4 ps (``update_hit`` in the pending list)
   * - R17
     - Own row ``stage_duty_distortion`` on the line bench; ``tests/test_top_loads.py`` holds the mid-node dummy to the tap load.
     - passes: at most 0.073 % at every corner and crossing
   * - R18
     - Rows ``cold_lock`` and ``relock`` from the RTL in Icarus around the cycle model fitted at the corner (``benches/rtl_loop``); the Python controller is gone.
     - passes: cold lock 3.96 µs, relock 1.54 to 1.64 µs
   * - R19
     - Logic cases ``lock_end_c0_f17`` and ``lock_end_c31_f240``.
     - passes
   * - R20
     - Duty waits from the slow averager; logic case ``duty_settling_600``; the model's cold lock at slow.
     - passes; the duty rows are open (see the pending list)
   * - R21
     - Logic cases ``retune_600_to_450`` and ``retune_450_to_600`` at 45 % and 55 % input duty.
     - passes: lock 4.37 µs after a retune to 450 MHz
   * - R22
     - Row ``relock`` over drift direction and kept-code position; logic cases ``relock_walk`` at plus and minus 4.2 coarse steps.
     - passes: 1.66 µs in the logic bench
   * - R23
     - Logic case ``step_error_carry`` (N 20 % off after lock).
     - passes: N corrected to 97 (true 97.4), the second carry moves the line by 1.2 ps
   * - R24
     - Measured run times below.
     - the loop runs the two-run substitute at every corner, where every whole run is past 30 minutes a corner, and its reference run now ends with a phase step for the model agreement (11.0 to 11.9 CPU minutes for the transistor part); the duty bench runs outside the sign-off; ``.ci/run`` took 40 minutes on a clean clone (commit 871feaa); see below and the pending list
   * - R25
     - The flow's constraints describe the retimed ``up``; the ``update`` bench on the old code lines.
     - done; 127 to 128 moves an edge by 1.7 to 6.3 ps with the code drivers, and the locked runs crossed no many-bit change, so the update hit does not explain why 450 MHz dithered more (the time step does, see R9)
   * - R26
     - ``update`` bench with the bus change at eight positions over an input period, through a fine step, 127 to 128 and a carry.
     - runs at every corner
   * - R27
     - Own row ``update_hit`` at 450 and 600 MHz at every corner.
     - missed on the carry at every corner (14.2 to 58.4 ps against 2 ps); a single fine step is within 1.3 ps
   * - R28
     - Row ``relock`` at fast from the worst kept codes; logic cases ``relock_walk``.
     - passes
   * - R29
     - N correction in the logic case ``step_error_carry``; spreading a carry over the stages.
     - N correction passes; spreading is not built (``carry_spreading``)
   * - R30
     - Logic cases ``retune_*`` at 45 % and 55 % input duty and ``warm_search_gap``.
     - passes
   * - R31
     - Rows ``jitter`` and ``jitter_stretch``: the jitter bench at slow, 450 and 600 MHz, at the corrected codes of 45 % and 55 % input, with the DAC legs and their bias noise.
     - passes: 1.238 ps at 450 MHz and 1.229 ps at 600 MHz (clean-clone sign-off of commit 7a956d5), against 1.04 ps at code 0 with a 50 % input; a call took about 7.5 minutes in the sign-off of commit f41eac1
   * - R32
     - ``spacing_mismatch`` with 30 samples at each of typical, slow and fast; the figure is the static spacing, with the dither on its own row.
     - passes: 1.483, 1.876 and 1.351 degrees at three sigma (clean-clone sign-off of commit 7a956d5); with three quarters of half the loop's dither added the slow figure would pass 2 degrees, an estimate not run
   * - R33
     - The holding register in ``code_driver``, open while ``clk_ctl`` is low, in every deck that drives codes; the ``update`` bench through a bus with the routed controller's per-bit arrivals (1.55 to 2.87 ns, 1.32 ns of spread at slow, flow run of commit f397767) at every corner.
     - built as clocked driver input stages (58 devices, about 15 % on the line bench): a fine step moves an edge by at most 1.67 ps, 127 to 128 by 3.4 to 9.2 ps and the carry by 11.7 to 51.7 ps (update runs of commit 24ed17b); taken out again, because in the clean-clone sign-off of commit bc7b6be its 127 to 128 hit at slow, 600 MHz took the loop bench's model agreement to 26.5 % (``code_register`` and ``update_skewed_bus`` in the pending list)
   * - R34
     - Logic cases ``retune_*`` without a gap at 45 % and 55 % input, there and back, ``line_step`` of plus and minus 5 % at 450 and 600 MHz, 20,000 locked cycles with 1.51 ps of detector noise, and ``track_over_stale_readings``, at the loop delay of three and, with the logic bench's register option, of four.
     - passes: ``locked`` high for at most 16 cycles after a retune (no margin), 5 % line steps tracked without a warm search, no fast drop in 20,000 noisy cycles at both loop delays (logic bench of commit 105f397); the loop bench runs with this controller at a loop delay of three
   * - R35
     - A logic case of four short bursts, each ended by a seen gap, then a long burst.
     - passes: relock 1.48 µs from the kept codes
   * - R36
     - Logic cases with the input stopped high and low and the receiver's drift; the ``relock`` row at both stop levels with the receiver fitted at the drift temperatures.
     - passes: relock 1.54, 1.59 and 1.64 µs at slow, typical and fast (model bench of commit 6596244) and duty within 0.16 % as ``locked`` rose
   * - R37
     - ``duty_low`` and ``duty_high`` at every corner in the sign-off, with the widened bracket.
     - passes at all twelve points in the clean-clone sign-off of commit 7a956d5 (49.60 to 50.57 %); a point took 2.1 to 4.1 minutes with eight runs at a time in the sign-off of commit f41eac1
   * - R38
     - The ``update`` row.
     - missed, pending after three recorded attempts

Measured run times
------------------

Wall time of each run in the clean-clone sign-off of commit f41eac1, schematic, taken from the times of each run's command and log files. Eight runs went at a time on 8 cores, so a run's wall time is close to its CPU time on a loaded machine. ``.ci/run`` took 34 minutes of wall time and 245 CPU minutes in all, against the 60 and 400 aimed at. The clean-clone sign-off of commit 7a956d5, with the same circuits and the same figures, took 76 minutes and 555 CPU minutes on another machine, and its runs took about two to three times as long as those below. The margin to the 60 minutes therefore depends on the machine.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Bench
     - Runs in a sign-off
     - Minutes a run
   * - loop, two-run substitute
     - 6 (3 corners, 450 and 600 MHz)
     - 8.2 to 10.2 (the bench's own count is 8.2 to 10.1 CPU minutes, of which the transistor reference cycles and phase step take about four fifths), 56 in all
   * - line
     - 3
     - 1.8 to 2.9
   * - spacing
     - 3, and 30 mismatch samples at each of typical, slow and fast
     - 0.2 to 0.9, 0.5 on average, 44 in all
   * - duty
     - 12 (3 corners, 450 and 600 MHz, 45 and 55 % input)
     - 2.1 to 4.1, 35 in all
   * - detector
     - 30 mismatch samples
     - 0.7 to 1.3, 32 in all
   * - jitter
     - 2 (slow corner)
     - 7.4 and 7.6
   * - update
     - 6
     - 2.3 to 2.6
   * - power
     - 1
     - 7.5
   * - model
     - 3
     - 1.7 to 2.0
   * - div4, stage and receiver start-up
     - 3 each
     - 0.5 to 1.3
   * - flow
     - 1
     - 12.6 minutes of wall time and 28 CPU minutes on 4 threads (the flow's own count)
   * - logic, reset, planted faults
     - 1 each, and the faults' reruns
     - under a minute
   * - phase detector's own configuration
     - 3
     - about one minute in all

The sign-off dispatches the benches in the order of the locked rows, so the six loop runs start first and hold six cores for about 10 minutes, and the flow starts only when the benches of every row ahead of the logic rows have been dispatched, which put its 13 minutes at the end of the run.
