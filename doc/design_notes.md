# Design notes

Each note is a design failure that we met on the way, with its cause and the fix now in the tree. Figures are from schematic runs at the typical corner unless a corner is named.

## Delay stage and line

- **Off coarse caps read slow after a DC start.** An operating point at full supply leaves the drain of every off switch at vss. The first falling edge pulls that node about 0.6 V below vss, the off switch clamps it, and the plate creeps back over microseconds. The first edges read up to 32 ps slow at codes (0, 0). Every transient that measures the line now starts from a supply ramping up from zero, and the line sweep lets the input fall once before the measured edge. Against ten running cycles this agrees within 0.1 ps.
- **Warm-up pulses died in the line.** A 0.54 ns low pulse at codes (0, 0) was swallowed by tap 3. The warm-up pulse is now 2.8 times the expected stage delay.
- **Edge delay depends on the previous edge.** At (16, 128) a 2.5 ns clock reads 7 ps shorter than an isolated edge. The code table holds isolated edges, and the loop benches find their own lock codes.
- **Bottom delay too low with L = 0.26 µm.** The code range is capped by the fine step and by a fine range of three coarse steps, so the top code reaches the fast-corner target only if the bottom delay sits near its slow-corner limit. The inverters now use L = 0.34 µm, which also lowers flicker noise.
- **Fine range in coarse steps follows the corner** (3.2 typical, 2.6 slow, 4.0 fast), because the MIM coarse bank follows the cap corner and the MOS fine bank does not. Three steps at slow would force a 17 ps coarse step at typical and push the top code at fast below the 450 MHz row. We kept the range row. The 2.6 at slow is listed as a missed budget.
- **Top stage delay at fast is 596 ps against the 620 ps budget.** With a 5-bit coarse bank, an 8-bit fine bank, a fine step of at most 1.0 ps and a fine range of three coarse steps, the top at typical is about 250 + 31·20 + 62 ps, and fast runs at 0.66 of typical. The range row itself (450 MHz) is met with 418 MHz.
- **Output and sense buffers shifted duty differently.** A tap edge is slow, so each buffer's skew follows its first inverter's switching point, and a half-size sense buffer differed from the output buffer by 7 ps (0.43 % at 600 MHz). The sense buffer is now the output buffer scaled by 33/43, and the two differ by 0.14 ps (typical), -0.65 ps (slow) and 0.24 ps (fast).
- **The line bench's tap loads were lighter than the top level's.** It stood for every detector input with one kit inverter, while a top-level tap carries about 80 fF more gate. It reported 656 MHz at slow where the top level reached 600 MHz with about 1 % of margin. The line bench now builds each tap's load from the top level's own netlist (buffers, their loads and the averagers whole, the detector, sampler and divider inputs as gate-only copies with their wires), and a test fails if the two differ.
- **The mid-node dummy copied buffers that had since grown.** It carried 1.45 µm² of gate while a tap carries 11.8 µm². It now copies the same input devices as the tap loads, plus the same wire, and a test holds it to them. With both halves on the real load the slow bottom code fell to 574 MHz.
- **Range margin on the real loads.** The inverters went from L = 0.34 µm to 0.28 µm, with widths scaled to keep the drive, and the banks were rescaled by 0.99 (coarse) and 1.02 (fine). On the line bench with top-level loads the bottom codes reach 945, 662 and 1287 MHz and the top codes 273, 175 and 409 MHz at typical, slow and fast, and every crossing meets both margins (line bench runs of this tree). The margins are 1.8 % above 650 MHz at slow and 1.5 % below 415 MHz at fast, so a later load on the taps will show there first.
- **The stage bench reported a false duty distortion.** Its driver stage drove the stage under test with no tap load, so the two edges differed in slew. With the driver's output loaded as a tap, the distortion at typical is 0.04 % where it read 0.36 %. The line bench's figure, worst of stages 1 to 4 at 600 MHz, is at most 0.073 % at every corner and crossing.
- **Fine range at slow, three attempts.** The committed stage gave 2.60 coarse steps at slow, L = 0.28 µm with the old banks 2.58, and the rescaled banks 2.65 (2.47 at ss, -40 °C). The fine range in coarse steps at slow is 0.82 of typical's, because the MIM coarse bank follows the cap corner and the MOS fine bank does not. The fine step at typical is held to 0.25 ps a stage by the dither budget, and the coarse step at typical cannot fall below about 18.8 ps a stage without the top code at fast passing 415 MHz. That caps the range near 3.4 at typical and 2.8 at slow, so three coarse steps at slow are out of reach with this bank structure. The row stays listed with 2.65 as its best figure.
- **The jitter deck's current probes shared the sense nets' names** once the line bench copied the top level's loads, and the noise deck failed with a singular matrix after 26 CPU minutes. The probes were renamed.
- **Line drift over 40 °C at fast is beyond its budget.** At the fast corner the line at its 450 MHz lock codes moves by about 200 ps when warmed by 40 °C, 4.2 coarse steps of 47.5 ps, while one coarse code either side plus half the fine range covers 3.0. With the fine step held to 1 ps at typical by the dither budget, an 8-bit fine bank spans about 191 ps at fast, and the relock can absorb at most about a third plus a half of that, 160 ps. The model's relock meets 2 µs at every corner in the sign-off run (1.69 µs with the lock at coarse 28, fine 156), but an earlier model run with the fast lock at coarse 30, fine 96 fell back to the cold sequence and took 4.71 µs. So relock at fast depends on where the fine code sits, and the line's tempco at fast (0.22 %/K) must come down by about a fifth to give it margin. This is open.

## Receiver and duty detector

- **Strength legs alone cannot meet range and step together.** Binary legs that add drive to one edge give a shift of the form τx/(1+x). With the node delay about 2.1 times longer at slow than at fast, 180 ps of range at fast with a 4 ps step at slow needs a node delay above half a period. A first cut gave 204 ps for the first step. The legs became a static binary current DAC that sets the current of two starved pull-downs. A code adds current to one edge and takes a smaller share from the other, so the compressive and expansive halves cancel to first order.
- **Narrow legs mirrored from a wide diode tracked badly over corners.** The reference diode is now made of the same 0.15 µm unit fingers as the legs.
- **A large starving device kicked its own bias** by 96 mV on every edge through its gate-drain capacitance. A 0.22 pF cap_cmim on each starving gate brings the kick to about 25 mV, steady from cycle to cycle.
- **Code changes settled slowly.** The DAC diode carried nothing at code 0. A bleed leg keeps each DAC diode biased and a wider reference diode recovers in a few ns. What is left is a time constant of about 3.4 input cycles at slow and a one-cycle kick of up to 36 ps on the 63 to 64 carry, which the duty search's averager wait covers.
- **The rising path runs near half a period at slow**, which limits the pull-down range. The steal and add shares were set so that the pull-down side just meets both budgets (181 ps at fast, 3.92 ps a step at slow). Any gain on one costs the other, so there is no margin.
- **Hand runs from an operating point overstated the step margin** (3.4 ps against 4.4 ps with settled codes), because the bias kick needs about ten cycles to reach its periodic state. The final tuning was done on the bench.
- **The receiver output was first sized for an inverter load.** A stage input is about 0.3 pF, and a three-stage taper now drives it.
- **The comparator favoured its previous decision** by more than 2 mV, because its NAND latch loaded the StrongARM outputs with a state-dependent capacitance. Equal inverters now buffer both outputs.
- **Kickback through unequal source impedances became an offset that chopping cannot remove.** The averager output has 0.7 pF and the first bias filter 1.9 pF. The bias filter became 0.7 pF behind 8 kΩ, which still left 30 kΩ against 8 kΩ behind the two comparator inputs, and the comparator's pumped input current turned that into up to 1.7 mV at slow. vmid now comes from equal 20 kΩ legs whose source and filter copy the averager's three sections, so both inputs see the same impedance down to DC.
- **A DAC carry swung the output duty by 1.5 % for several cycles.** An off leg's source node collapsed to 0 V, 573 mV below its on value. When bits 0 to 5 switched on across the -64 to -63 carry (typical, 450 MHz) those nodes charged from the DAC node, which dipped by 82 mV, and zb rose by 10.9 mV, so the duty moved -0.73, -1.53, -0.91 and -0.44 % in cycles 0 to 3 against a final step of 0.067 % (receiver-only probe deck). Every leg now conducts at every code and is steered between the DAC node and a dump node, which a small amplifier holds within a few mV of the DAC node.
- **Steering alone left switch charge and a dump-node offset.** A single LSB first moved 0.015 % the wrong way from the switch's channel charge, and at slow, 450 MHz a dump diode 117 mV below the DAC node dipped the -24 to -23 carry by 0.22 %. A 3/8-width dummy driven by the complement takes back the charge, the DAC runs at four times the current so that charge is small against an LSB, and the amplifier's sense input is 0.7 of its partner to cancel its systematic offset.
- **Binary switch widths skewed a carry into a glitch.** Bit 6's gate switched 250 ps after bit 0's, and with the larger DAC current the -63 to -64 carry moved 0.155 % the wrong way. Every bit now has the same switch, dummy and drivers, so the bits of a carry switch together, at the cost of about -0.5 LSB of DNL at the major carry from the 64-unit leg's switch drop.
- **The steered DAC settles a single step or a carry within 0.05 % from the second input cycle in 37 of 39 cases** (receiver-only probe, every corner, 450 and 600 MHz), with at most 0.018 % the wrong way. Slow, 600 MHz, 1 to 0 and typical, 450 MHz, -23 to -24 leave 0.065 %. za and zb's diodes run at four times the current, which brings their time constant to about 0.9 input cycles at slow.
- **The larger DAC current cost pull-down range at fast.** The rx_dcc bench reads 187.5 and -174.7 ps at fast against the ±180 ps budget, 3.89 ps for the largest step at slow against 4 ps, and monotonic codes. Raising the pull-down shares to win back the fast range pushed the slow step past 4 ps, and it is listed. The receiver has 164 devices where it had 64, so its bench takes 11.5 CPU minutes a corner and the duty bench about 40 % longer. The bias nodes carry `.nodeset` guesses, without which every noise point of the jitter bench needed gmin stepping.
- **Open:** a 35 % input is within the receiver's range at typical and slow (about 280 and 410 ps against the 250 ps it needs at 600 MHz), so there only the controller's end-of-code check can flag it, and only at fast is it out of range.

## Duty bench and duty detector

- **Short top-level runs from an operating point are not settled.** The receiver's sense level moves about 0.4 % over the first five cycles, and the start-up cycles pull the averager 8 to 10 mV low, decaying with the ladder's slow mode. The duty bench now starts the averager where an ideal ladder model, fitted to the run's own nodes and driven by its recorded sense output, says it settles, and prints the residual.
- **A linear receiver fit put the corrected code off by two codes.** The receiver's local step near the corrected code is about 1.2 ps a code against 2.1 ps over the whole range, and the top level compresses it further through stage 0 and the sense buffer. The bench now fits the model's gain and offset to two anchor runs on the top level, which predicted the sense level within 0.025 %.
- **The sense level follows the line code.** At typical a change of 5 in the fine code moves the sense level by 0.33 %, because stage 0 shares the line's codes. The bench refines the lock code before its check runs.
- **The detector balanced with the serializer output 0.29 % above 50 %.** The sense and output buffers both add about 1.4 % to the tap's duty on its slow edges, so the detector is judged against the output buffer on the same tap. A bias that set vmid at 0.4975 of the supply cancelled this at typical only, because a fixed ratio does not follow the sense path's drop over corners. The vmid divider's switches are now quarter-width copies of the sense buffer's output devices, so vmid follows that drop. Without mismatch the balance is +0.03, +0.14 and -0.09 % at typical, slow and fast (detector bench).
- **Chopping did not cancel the detector's offset under mismatch.** In 28 of 30 samples the balance read 2.0 % at three sigma against 0.3 %, with an offset of 4 to 10 mV common to both chop states, and two samples balanced outside the bench's ramp. Runs with mismatch on one block at a time traced the common part to the comparator's input transmission gates (0.46 % sigma). Each chop state passes its inputs through its own pair of gates, the tail's kick flows through them during the decision, and their resistance at mid-rail differs by about 10 % between devices, so that part does not change sign with the swap. The gates are now four times wider and each input is held by a 30 fF cap_cmim, so the kick charges matched capacitors. The ramp now spans 46.5 to 55.5 %.
- **The duty detector still misses its mismatch row** with 0.84 % at three sigma (30 of 30 samples, mean +0.04 %, sigma 0.27 %, detector bench). The largest share is the output buffer's first stage (0.23 % sigma), against which the detector is judged, and then the sense buffer (0.13 %, its two stages about equal). Both first stages sit on the tap, and the line's range margins leave no room for more gate there. Taking the sense path from the output buffer's first stage would make that mismatch common to clk_0 and the detector and take one load off each tap. It was built next (below).
- **Sharing the output buffer's first stage took the row from 0.84 to 0.53 %** (30 of 30 samples, mean +0.09 %, sigma 0.14 %, detector bench, schematic). The sense buffer is now one inverter on the output buffer's mid node, and the first stage holds both old first stages' gate, so the tap load and the line's range rows barely move (952, 666 and 1296 MHz bottom, 273.5, 175.7 and 409.6 MHz top). A linear sensitivity script over each device's threshold, length and mobility spread gave 0.27 % sigma for the old buffers, as the sign-off did, and 0.09 % with the shared stage. A 21/0.2 µm output pmos with a 4.6/17.5 µm sense stage read 0.44 % but slowed the clock edge from 30.3 to 36.4 ps, so the output stage is 12/0.13 nmos and 24/0.16 pmos and the sense stage 3/0.26 nmos and 10.5/0.26 pmos (30.1 ps edge, buffers bench). The sense pmos was trimmed without mismatch to balance at +0.002, -0.019 and -0.004 % at typical, slow and fast.
- **The comparator is now the largest share under mismatch.** Split runs with mismatch on the buffers and the tap driver alone read at most 0.13 % on the six worst seeds of the 30, where the full runs read up to 0.29 %, and adding the comparator's mismatch moved the three worst by 0.17 to 0.20 % although it is chopped. The bench also rounds each chop state's threshold to a decision 0.33 % apart, about 0.05 % sigma on the balance. Three attempts have missed the row (2.0, 0.84 and 0.53 %), and it stays listed.
- **A duty bench run took 15 to 20 CPU minutes**, against the plan's 5, with two anchor runs and up to four check runs of 29 input cycles. The bench now makes one top-level run from reset in which ngspice is paused after controller edges to set the duty code as the controller would, holds each code to be checked for three controller cycles, and saves every node there. Short branch runs start from those states with the averager preset to its settled value, and their next two decisions, one in each chop state, are the checked ones. A run takes 3.4 to 6.1 CPU minutes, about 60 for the twelve runs of the duty rows, which is more than the sign-off has room for, so the bench runs as ``make duty``.
- **Code steps inside one run do not give settled decisions.** The receiver follows a duty code change with a time constant of about 2.5 input cycles, and the first cycle after a step down moves 0.08 % the wrong way. Kicks planned on an ideal ladder with that lag overshot by 1 to 3 mV. The branches therefore start from states at their own code.
- **An averager preset by .ic had no effect.** The kit's cap_cmim has a small resistor in front of its plate, and the plate node kept the first run's charge. The averager's inner nodes are left to the operating point and the preset goes on the outer nodes.
- **The receiver's carries defeat the bracket at 7 of 12 points.** Across the DAC's major carry (-64 to -63, typical, 450 MHz) the output duty swings by about 1 % for more than eight input cycles, and at slow a carry on bits 0 to 3 (-24 to -23) dips it by 0.4 % for about six cycles, with 0.1 % still moving after three controller cycles. The presets are then 1 to 3 mV off, the model moves by a code with every branch, and the bench runs out of branches or cannot show settled decisions. At the other 5 points the phases read 49.97 to 50.24 %. The bench needs a receiver whose code changes settle within a few input cycles, or holds longer than the sign-off allows.
- **With the steered receiver DAC the bracket shows at 8 of 12 points** (hand runs of commit 409b41a, 3.5 to 5.6 CPU minutes each), and every phase reads 49.73 to 50.51 %. The 4 left are all at 450 MHz, where the corrected code sits 0.01 to 0.35 mV from the detector's threshold while the averager still settles by 0.17 to 0.35 mV in the branch runs, so the bench cannot show a settled decision. Longer branch runs or a preset from a longer first run would show them, at more CPU time. The duty rows stay outside the sign-off.
- **At 450 MHz one code moves the averager by only 0.25 to 0.35 mV near the corrected code** (typical, 55 %, codes -62 and -63), about as much as a branch still has to settle (0.2 to 0.5 mV, up to 1 mV across the DAC's major carry). The bench now widens the bracket over further checked codes, up to three beyond the corrected code and one below, until each chop state reads low at one checked code and high at another, and takes the worst phase at both ends. In the duty runs of commit bf40a22 it widened 7 of 12 points, at most to 71 to 73 (fast, 45 %, 450 MHz), where the two chop states' flip codes lie three codes apart.
- **Branch states carried the comparator's charge.** The hold capacitors and half-switched chop gates from the first run moved the preset averager's output by about 2 mV within a nanosecond, in a direction set by the chop phase at the saved state. Two runs of slow, 45 %, 600 MHz read settled decisions of opposite sign at the same code (-1.98 and +1.45 mV). The branches now leave the comparator's nodes to the operating point. Starting the settling check half a period into the branch was tried and dropped, because it took the comparator's ordinary reset kick (about 2.5 mV, common to both inputs) for settling still to come.
- **Branches started from a neighbouring code's branch settled worse**, leaving 0.75 to 1.4 mV against 0.2 to 0.4 mV from the first run's state (typical, 55 %, 450 MHz), and each restart from `.ic` disturbs the receiver's first cycle by about 0.1 %. Every branch starts from the first run's state.
- **KLU stopped the duty bench's first run.** With `.option klu` the operating point reported a singular matrix at a transistor's internal noise node and fell back to gmin stepping, which the bench treats as a failure. The default solver stays, although a branch ran 6 % faster with identical phases.
- **The duty bench in the sign-off costs more than planned.** A point took 4.9 to 11.4 CPU minutes on a machine loaded with about ten processes on eight cores (88 minutes for the twelve, duty runs of commit bf40a22), against 2.5 aimed at. The first run takes 2.0 to 3.8 minutes and each branch about one, and the 450 MHz and fast points need three to six branches to show a bracket.
- **Early branch states read the line before it has settled.** Taking the first run's state at the table's code two controller cycles after start instead of five (slow, 450 MHz, 45 % input) cut a point from 6.6 to 5.7 CPU minutes with the same bracket, but every phase read 0.02 to 0.09 % lower, because a line started from an operating point at full supply keeps drifting for tens of input cycles. The first run keeps its timing, and the duty figures carry a start-up error of about that size. A ramped start, as in the loop bench, would remove the drift, but the receiver's bias nodes, vmid and the plate behind each cap_cmim's resistor must then be preset: a `.ic` on vmid alone left it at 47.6 to 48.3 % of the supply.
- **The line with its top-level loads cannot stand in for the top level's sense level.** With the same codes (typical, 600 MHz, code 43) it read 49.55 % against the top level's 50.49 %, and it cost 0.8 CPU minutes. The first code stays the receiver table's, corrected on the top level. A point still costs 4.2 to 6.6 CPU minutes, and the duty and jitter benches now share one duty search on the receiver table.


## Phase detector, sampler, divider and loss detector

- **Plain NAND latch flips when the earlier clock falls.** With the clocks as latch inputs, the latch shows the opposite decision after the earlier clock falls, which at 50 % duty is where tap 2 retimes it. Each NAND now pulls up through a series pair gated by both clocks, so the decision holds until both clocks are low, and a NOR hold latch behind it keeps the decision through the reset.
- **Hold latch load depended on the decision.** The stack node of the hold latch was grounded on one side and floating on the other, which gave -1.1 ps of memory offset with alternating decisions. Two small inverters now isolate the arbiter.
- **Minimum-length arbiter devices stalled at 1.7 ps mismatch sigma** whatever their width, because the kit's length mismatch does not shrink with area. The arbiter uses longer channels, and 10 samples gave 0.97 ps against 1.0 ps. That is a hand run outside CI with too few samples to show margin.
- **A stopped tap 4 read active half the time.** Comparing a per-cycle toggle with its copy matched on every other cycle for a dead line. The activity flop is now an edge-capture node armed while tap 4 is low and cleared after each `clk_ctl` edge, so a tap 4 stuck at either level reads inactive.
- **Activity clear pulse too short.** Three minimum gates gave 30 ps, too short to overwrite the keeper. Long-channel delay stages now give about 150 ps.
- **An arbiter alone could still cut a `clk_ctl` pulse short.** A stop request just after an edge that raised `clk_ctl` would reset the divider half a period later. The reset is now held off for longer than a 450 MHz high phase while the clock stays blocked, so a stop stretches the pulse instead of cutting it (shortest pulse 3.29 ns at 600 MHz, typical).
- **A clock stopped high would hold the arbiter's grant.** The clock request is now a short pulse from each rising edge.
- **Loss timer spread too wide with a MIM timer.** The timeout spread from 23 ns (fast) to 72 ns (slow), 3.1:1 against the 20 to 60 ns window. The timer capacitor is now an inverted nmos, which gives 23 to 58 ns over the corners.

## Controller

- **The chopped duty search could not reach a large offset.** Its second search started from the first flip code with steps 4, 2, 1, a reach of 7 codes, so a 1 % offset left 0.63 % of error. It now uses steps 16, 8, 4, 2, 1 and a rounding step.
- **Duty tracking stopped at the edge of the offset band.** A one-bit chopped comparator only speaks when both chop states agree, so a drifted code stayed up to one offset from the mean. The target now moves past the band by half its measured width, one step per tracking period.
- **A 10 ns input gap moved the duty target.** One disturbed period was enough to retarget and left 0.45 % of error. The target now moves only after two periods that agree.
- **An asynchronous input reached the read data.** The status register read the `locked` pin, which is gated by the raw `lost`. The register now reads the lock flag gated by the synchronized `lost`, and the raw gating stays on the pin, where the controller clock may already have stopped.
- **N saturated at the ends of the coarse range.** The N search always used coarse + 1, so a lock at (0, 17) read N = 17 and one at (31, 240) read N = 15 in the logic bench. The side is now chosen so that both fine codes stay in range, a search that ends at fine 0 or 255 retries the other side once, and with no valid side the old N is kept and a status bit says so.
- **N was never corrected after a carry.** After a carry in lock the fine code now walks until it turns back and is averaged over 64 cycles. The new N is taken from that average when the code stayed within four steps. In the logic bench an N 20 % off is corrected to 97 (true 97.4) at the first carry, and the second carry moves the line by 1.2 ps where it moved 14.5 ps before. Spreading a carry over the stages is not built, so the first carry with a stale N still jumps by the N error.
- **The duty search waited for a 40 ns averager.** The averager is 61 ns at slow. Waits that settle every step to half a code at that time constant made the search about 451 controller cycles, and cold lock at 450 MHz read 4.5 to 4.6 µs in the model, close to the 5 µs row.
- **Half-code waits on every step were more than the search needs.** A decision taken within the redundancy of the later steps is undone by them. The search with chop low now has redundant steps of 8 and 4, and the waits before them settle the summed residual of the averager to 11.5 and 3.5 codes. The steps after them still settle to half a code. A script that tried every sequence of wrong decisions within those allowances gave the same worst end error (1.5 codes) as half-code waits throughout. The search takes about 380 cycles, and cold lock at 450 MHz reads 3.96 µs in the model at every corner. The lock window could start once the codes are found, which would save up to 0.57 µs more. That changes what the window means and is not built.
- **The chopped mean sat half a code high.** Each flip code is the lowest code that reads high, so the mean of the two is now taken without the extra half step. The logic bench's duty settling sweep found it (code -40 against -41.67).
- **A retune without a gap crawled.** A lock drop while tracking, a range restart, a failed or stalled relock and a gap with `codes_valid` clear now start the warm search, which reruns the coarse, fine, N and duty searches from the kept duty code. `calibrated` is cleared only by a cold start.
- **Relock could not pass one coarse code either side.** When the three checked codes read the same side, the check now walks one code at a time with two-decision trials until the verdict flips. The time-out restarts at each walk step, and a failed relock runs the warm search. The logic bench relocks after 4.2 coarse steps of drift at the fast corner's figures in 1.66 µs.
- **Two old relock cases expected the cold sequence as the fallback.** The fallback is now the warm search, and with the walk those drifts simply relock. The cases set the walk limit to 2, so the relock still fails, and check that the warm search follows.
- **The lock-flag and relock repairs were built before the bench host agreed with them.** A fast loss check (a probe of four codes on a long run of same-sign decisions, `locked` dropped on the thirteenth), tracking at two codes a cycle before any warm search, kept codes apart from the trial codes across gaps, and a duty wait after a gap passed every case of the logic bench and the model's relock rows, but their first loop bench runs failed at slow (co-simulation notes, the shorter host sequence and the reset of the clock-gated registers). They were taken out once (merge 4005555, reverted by e86c470) and are back with the fixes below. Two findings of that work stand: the receiver drifts 7.8 ps at typical and 12.4 ps at slow over 40 K (model bench fits at the drift temperatures), more than the line's share suggested, and the detector noise used for the noise case (1.51 ps, the slow jitter estimate times the square root of two) is an upper bound, since no decision noise has been measured.
- **Readings taken before a code load counted toward the warm search.** After a preset, a relock start or the end of a search, the range and phase readings still in the pipeline were taken under the codes before the load, and the range restart, the fast-loss run and the unreachable distance all counted them. With the code drivers fed straight from the controller three readings are stale and the fourth is fresh. With the holding register a fourth is stale too, and a track command during the cold search's first trial started the warm search in the logic bench. The controller now leaves out as many readings as its loop delay after every load. The loop delay is a parameter of the controller, four with the register. The trial wait, the probe and carry lags, the vote period and the run limits follow it. The logic case `track_over_stale_readings` issues a track command during the coarse-16 trial.
- **At a loop delay of four the fast loss check dropped `locked` 18 to 19 cycles after a retune.** The detector's retiming, the synchronizer and the lock flag take 3 cycles, so a run must drop the lock by its 13th decision. With a five-cycle vote period and ties held, each code of the locked limit cycle lasted two periods, which gives runs of 10, and a retune that started in step with such a run could only be probed at its 11th decision and confirmed at its 16th. A tie now follows the two decisions taken under the current code when they agree, which halves the runs to 5, and the probe is placed so that the run drops the lock at its 13th decision at either delay. In the logic bench the worst retune now keeps `locked` high for exactly 16 cycles at both delays (19 before at four), with no margin, and seven seeds gave the same worst case. The cost is more probes in noise: 290 per 20,000 locked cycles against 138 at a delay of three, each moving the line by four codes for about five cycles. No transistor run has measured what that does to the dither.
- **A probe given back pulled the locked code away from the lock.** The decisions in the loop delay after a take-back were taken under the probe, so they read the other side, and the vote counted them. Without noise, at a loop delay of four the loop settled into a cycle two codes off the lock, through 139, 140 and the probe at 144. The vote now waits out the loop delay after a take-back, as it already did after the probe itself.
- **The relock centring check accepted only equal codes.** Its comparison of the kept codes was unsigned and read a code two below as far off. It is now signed and accepts the intended two codes either way.


## Co-simulation and behavioural loop

- **Wide d_cosim ports lose bits.** ngspice's Verilator shim builds each port bit with `1 << i` on an int and orders ports by width class. The wrapper has exactly one 32-bit input vector and one 32-bit output vector.
- **Bench register writes were lost in the controller's reset release.** The bench host now waits four cycles before it writes the presets and the track command.
- **ngspice lowers trtol to 1 for the whole circuit when any XSPICE device is present**, which doubled the time points of the transistor loop. The decks set `xtrtol=7` before `run`, which restores the analog benches' default.
- **The ramp stage ran 6.9 % fast**, because the smooth threshold band starts each ramp before the input reaches mid-swing. The slope is scaled by the measured ratio, and the delay matches within 0.4 % from 1.14 to 1.2 V.
- **The ramp stage's operating point was singular** with the threshold saturated. A 1 µS conductance toward the target fixes it.
- **adc_bridge passes an edge at the time point after the crossing**, so the behavioural phase detector has up to one step of error. The behavioural deck runs with a 1 ps maximum step.
- **The line bench's tap loads are lighter than the top level's**, so its lock code sits above the top level's (22 to 44 ps of line delay at 600 MHz, typical). The loop bench presets its start on the long side of the searched code, which puts the true start at least twelve fine steps from lock.

- **The loop bench's preset search gave up at slow, 600 MHz.** It moved to the next lower coarse code when the top level's lock code lay below fine 24, and at coarse 0 there is none. The search now accepts a lock code anywhere in the fine range and fails with a message at coarse 0 and 31 rather than stepping off the range. With the resized stage the slow, 600 MHz lock code is near (0, 120).
- **The fixed-code top-level runs place the lock code 2.5 to 13 codes below where the closed loop settles.** A preset on the long side then carried only about 8.5 steps of error. The preset now sits 14 steps below the estimate, or above it at the end of the range, and the bench fails when the measured start error is under ten steps.
- **Decisions left over from the cold search stepped the first cycles the wrong way.** The bench host now issues the track command twice, four cycles apart, and the phase step starts at the second load. The RTL loop model does the same.
- **A whole transistor settling run did not fit the time budget with the code registers in the line** (24 to 37 CPU minutes with its search). Without them, and with the run stopped once lock has been held for 16 cycles, one run takes 12.8 to 18.8 CPU minutes, 26.4, 31.6 and 29.1 minutes for the two runs of the typical, slow and fast corners. A trial sign-off with whole runs at typical and fast was on course for about 50 minutes, against the 45 that CI must keep, so the loop bench runs the specification's two-run substitute at every corner: a settling run with ramp stages fitted to the corner's line sweep around the Verilated controller, and ten controller cycles on transistors from the top level's lock code, which must count four input edges a cycle and correct every error over one fine step the right way. At typical and fast that was at first a departure from the specification's 30-minute condition. With the loop bench's step cut to a hundredth of a period (Code path, last note) the two whole runs take 37.0 minutes at typical and 40.5 at fast, so every corner is now past it. The bench host writes a lock window of 48 decisions (64 after reset), and the lock criterion is the controller's own. The whole transistor runs are ``make loop-full``, and their figures are in the README.
- **Dither above the 3 ps stretch goal.** The locked fine code still moves by up to two steps. The whole transistor runs at a 50th of a period gave 3.7 to 4.5 ps peak to peak at 600 MHz and 4.2 to 10.5 ps at 450 MHz, most at fast, and at a 100th they give 4.1 to 5.6 ps at typical and fast. At typical, 600 MHz about 2.3 ps of it is code movement and about 1 ps edge spread at a constant code. Many-bit fine changes on ideal code lines move a single edge by 5.2 ps at 450 MHz and 5.4 ps at 600 MHz (127 to 128), about equally, so they do not explain why 450 MHz dithers more. The time step does (Code path, last note), and these runs were taken at a 50th of a period.
- **The substitute gives no transistor step for the model agreement.** We tried a step of the input frequency after the ten reference cycles, on the same transistor run, with the RTL loop model taking the same period step at the same controller cycle (commit ea1e4bd, taken back in the next commit). With the model's line on the top level's open-loop fine step it read 8.5 % at typical, 600 MHz and 11.1 % at fast, 450 MHz, but 26 % at typical, 450 MHz. Reanalysed with the line bench's fine step, the same runs read 34 % there, and at fast, 450 MHz the model had not crossed lock within 26 cycles. Two things spoil the comparison. The step lands on whatever dither state each loop is in, so the two can move one or two codes apart before either turns. At 450 MHz the transistor slew stalls and jumps (three cycles without progress at fine 166 to 168 at fast) and overshoots past lock by five fine steps against the model's three, while a hand sweep of the line bench over fine 150 to 185 at that corner read every step between 0.69 and 0.84 ps. These runs stepped at a 50th of a period, whose numerical spread at 450 MHz (Code path, last note) is the size of those stalls. The run also cost five CPU minutes more a corner. We took it back. The substitute now takes a phase step instead. After the reference cycles the bench host writes a fine code 12 below the lock code and issues its two track commands again, so the transistor loop and the RTL model start the step from the same preset with their pipelines lined up, as the settling runs do. With the ramped start (next note) it reads 8.4 to 16.4 % at the three corners (sign-off run of commit 871feaa). Most of it is the model's fine step, which is the line bench's and 5 to 10 % smaller than the top level's at the lock codes, since the line bench times isolated edges. The reference run grows from 28 to about 52 controller cycles, and took 12.5 to 16.3 CPU minutes on a shared machine against about 6 before.
- **The whole run at fast, 450 MHz still misses the model agreement with the ramped start** (24.6 % against 26.0 %, make loop-full at commit ae45cda). The measured error rises by 1.9 and 2.4 ps a code across fine 161 to 163, against 0.8 ps elsewhere, and its locked hold is still walking down from fine 164 with 3.3 ps of error. Anchoring the model on that hold with the line bench's step puts its lock three codes below the crossing. The step across the crossing shows in the substitute's reference cycles too, so it belongs to the top level near lock and not to the start. It is the phase detector's decision-dependent load (next note).
- **The steered receiver needs eight input cycles to settle in the fixed-code runs.** The first clean-clone sign-off run with it (commit bfcb649) failed the loop at slow, 600 MHz. The six-cycle fixed-code runs saw tap 0's period at 1644, 1642, 1661 and 1665 ps against 1666.7 ps, so they put the lock code at fine 125 while the loop's zero lay at 132.7, and the phase step from 12 below the estimate did not cross zero within its 20 cycles. Fourteen cycles settle from the seventh on and give fine 133.5 (hand run of the top level at slow). Every receiver node now starts from the operating point, and the fixed-code runs take twelve cycles and average the last three.
- **The closed loop's zero sits above the fixed-code lock code.** In the reference cycles the error crosses zero at fine 165.4, 112, 122.1 and 161.5 at typical 600 and 450 MHz and fast 600 and 450 MHz, where the fixed-code runs interpolate 164.1, 110.5, 118 and 158.2. At slow the two agree within 0.8 codes. A 24-cycle fixed-code run at fast, 450 MHz, fine 160 (hand run of the top level) shows two causes. The line still settles by 1.5 ps over the first ten input cycles after the ramped start, which the six-cycle runs do not wait for. When the error crosses zero the phase detector's `up` turns high and the error drops by another 1.5 ps within two cycles, and then holds at -1.87 ps. So the detector's input load depends on its decision, which is a hysteresis of about 1.5 ps in the loop and the kink that the reference cycles show across the crossing. The fixed-code runs now take twelve cycles (next note but one). In the sign-off run of commit 871feaa the reference cycles' zero lies within 0.7 to 1.7 codes of the fixed-code lock code at every corner, inside the limit cycle of 7 codes, and the detector's decision-dependent load is listed.
- **The fixed-code top-level runs misplaced the lock code at slow.** At slow, 600 MHz they put it at fine 85 with 1.70 ps a code, while the closed loop walks through 85 to 129 at 1.33 ps a code, so the reference cycles started 38 fine steps from lock. The runs started from an operating point at full supply, which leaves every switched-off coarse plate at vss under a high node, and at coarse 0 all 31 units a half are off. Six input cycles from that start read the line 41 ps long at fine 61 and 63 ps long at fine 109 against a ramped start, and forty cycles still read 3 ps long (hand runs of the top level at slow, 600 MHz). Both loop decks now ramp the supply up from zero as the line bench does, and the fixed-code runs gave fine 125 at 1.38 ps a code, with the reference cycles starting 0.7 ps from lock (loop bench at slow, commit ae45cda).
- **A ramped supply stopped the receiver's output for the first 23 ns at slow.** Its bias nodes charge their hold caps from the 8 µA base currents, so the output starts toggling 23, 13 and 8 ns after a 0.2 ns ramp at slow, typical and fast, and its duty is within 0.1 % of its final value after 45, 26 and 18 ns (receiver alone, 300 ns runs). The loop decks preset the receiver's bias nodes to an operating point at full supply. For the product, reset must be held for at least 100 ns after the supply is up. The own row `receiver_start` holds the receiver's duty at 100 ns within 0.1 % of its value at 280 ns. With the steered DAC the output starts toggling after 4.7, 8.2 and 2.9 ns at typical, slow and fast, and the row reads 0.064, 0.011 and 0.065 % (rx_start bench of this tree).
- **KLU fails the loop's operating point at fast.** On the top level KLU took the same time points in 12 % less CPU, but at fast, 450 MHz the receiver's operating point warned of a singular matrix before gmin stepping converged, which fails the run. The loop decks keep the default solver.
- **The co-simulation never reset the clock-gated registers.** The decks hold `rst_n` low from time zero, so it has no falling edge. Verilator starts every variable at zero and resets a flop only at a reset edge or at a clock edge during reset, and the register file and the kept codes sit behind clock gates that stayed shut during reset. They kept zeros: preset N 0, window 0, relock limit 0, duty period 0 and walk limit 0. With the new fine loop and a host that writes N after its first track command, that command loaded N = 0, every tracking step counted as unreachable, and the warm search started one cycle after the load. Every behavioural settling run went back to coarse 16 for a cycle, and at slow, 450 MHz the first anchor matched an edge at 0.486 of a period and failed. We replayed the recorded inputs of that run in Icarus: with the reset values nothing restarted, and with the register file at zero the restart matched the co-simulation cycle for cycle. Every clock gate now opens while reset is held, a preset N of 0 loads as 1, and a Verilator build of the reset testbench reads every register back after a reset held from power-up (`tests/test_power_up_reset.py`). Earlier co-simulation runs therefore ran with a duty period of 16 and with the walk and relock limits at 0. The bench host's shorter order (its writes of N, the duty preset and the window between its two track commands, about 14 % fewer time points) is back.
- **`ngspice vlnggen` exits 0 when Verilator fails**, and the build then kept the old library. The co-simulation build removes the old library first and fails when the log holds an error.
- **With a loop delay of four the phase step's preset fell in the last checked cycle.** The reference cycles' corrections read the fine code four cycles after each error, so the thirteenth code must still be the loop's own, but the host's step preset went live there, and at typical, 600 MHz a jump of eight codes toward the preset was counted as a wrong correction. With the register the host took the step's preset one cycle later. The locked limit cycle was wider at that delay: the reference cycles at fast, 450 MHz walked over six codes (about 5 ps), and the behavioural settling run at typical, 600 MHz read 4.8 ps peak to peak.
- **Nearly all of a loop run's cost is the transistor reference run.** At typical and fast, 450 MHz it took 22.6 and 24.5 of 27.1 and 29.1 CPU minutes, at about 48 ms a time point and 23 % above the floor of 100 points a period that the edge breakpoints set. Running both fixed codes of the lock-code search in one transient (a 48-code change settles within four input cycles) and ending the phase step three cycles after the detector turns cut 13 to 16 % with every figure within 0.15 percentage points, but those cuts were made on the earlier host order and loop delay and are kept in the history (merge commit 5cb492e) until they are run with this controller.


## Code path

- **Line-clocked code registers.** We built the plan's code path: bus buffers, a load enable from the divider retimed by two links half a period apart, and a coarse and a fine register for each node group (node n shares with node n + 8, which switches with it a period later), each loading while its own node is low. It took six cuts. Drivers too weak for the channel charge of the fine bank switched after the node's next edge (fine bit 6 took 670 ps). Bits with and without a predriver switched a gate apart and brought back the 127 to 128 kick. A register that served nodes n, n + 4 and n + 8 switched its fine and coarse bits half a period apart. A race between the enable and the first link cut the enable short. The last cut gave 2.2 ps (127 to 128) and 2.5 ps (carry) at typical, 600 MHz, but 8.9 ps on the carry at 450 MHz, 13 ps at fast, 450 MHz and 62 ps at slow, 600 MHz, against 2 ps. At 450 MHz node g's banks switch while node g + 1, which node g drives, is still crossing, and the error grows by 2 to 4 ps a stage along the carry.
- **A line that swallows pulses stops loading its own registers.** At slow, 600 MHz the cold search's first coarse trial makes each stage 916 ps, above the 833 ps half period. The stages see no edge, never load a shorter code, and the line never recovers. A register clocked from its node needs a way to load while its node is still.
- **The registers doubled the line's device count** (222 to 1014 devices, 739 to 1533 in the top level), every bench that includes the line ran 2.3 times slower, and the static spacing error at typical grew from 0.40 to 1.08 degrees, probably because the registers of stages 2 and 3 serve one bank half and the others two. We took the registers out of the line until they meet the update row. The design is in the history (commits 0d1a909 and a812f33).
- **Plain binary code drivers crossed over a 200 ps spread.** The 30 fF of wire dominates the small bank lines. Each driver is now scaled to its bank load plus the wire, so the eight fine lines of 127 to 128 cross within 3 ps of each other at typical (19 ps at slow).
- **Symmetric fine lines pulled edges early by up to 10 ps on 127 to 128.** A pmos fine cap holds its channel only while its line is near vdd, so lines that cross at mid-supply leave both caps off for a moment. Each fine line now falls 60 to 110 ps after it would rise, by sizing alone, which gives 1.7 to 6.3 ps. A lag of 300 ps overshot to 22.5 ps late.
- **The first driver size doubled the static spacing error at typical** (0.215 to 0.579 degrees), because the bank lines bounce with the channel charge of every node edge and each stage meets a different part of that pattern. The output stage was doubled, which gives 0.480 degrees at typical (0.290 static), 0.583 at slow and 0.306 at fast, and 1.886 degrees under mismatch against 1.841 before the drivers (sign-off run of commit 322dd4b), close to the row's 2 degrees.
- **The carry moves an edge by 14 to 58 ps with any code driver.** A switched-off coarse cap's bottom plate floats up with its node, and when its switch closes under a high node the plate is pulled to vss and drags the node's next falling edge early. A probe showed a plate falling from about 1.1 to 0.1 V as its tap began to fall. Only switching each bank half while its node is low can remove it, which is what the line-clocked registers did. This is open.
- **The locked dither at 450 MHz came from the time step.** The top level at fixed codes, with no controller and no code change, reads 6.9 ps of tap 4 less tap 0 spread at fast, 450 MHz with a 50th of a period as its largest step (44 ps), and 0.02 ps with a 100th. At typical, 450 MHz the same is 5.9 against 0.16 ps. The code update hit is not the cause, since the locked runs dithered over codes with no many-bit change (1.25 ps on the worst output edge for a single step). The loop bench now steps at a 100th of a period, and the README's whole runs at typical and fast were made that way.
- **A holding register of kit flops doubled the line's simulation time.** We built it: thirteen `sg13g2_dfrbpq_1` flops between the line's code ports and the code drivers, loading on the falling `clk_ctl` edge from a local three-inverter copy of the clock. Through it the update bench read 1.16 ps for a fine step, 3.48 ps for 127 to 128 and 15.8 ps for the carry at typical, 600 MHz. But the 416 flop devices took the line bench at typical from 7.4 to 20.3 CPU minutes and one loop run to 44.6, because these decks cost about in proportion to their transistors. The kit's smallest latches would still add 18 to 20 devices a bit (about 240 in all). The register was therefore built into the code drivers (next notes), and the flop build is kept in the history (merge commit a8b1c37).
- **A pass-gate register turned its held node round too slowly.** We first put a pass gate and a weak keeper in front of each driver's input stage. At the opening edge the held node had to be turned round by the controller's output through the minimum pass gate against the keeper, the fine MSB reached its bank line 250 ps after the small bits, and 127 to 128 read 29.7 ps at typical, 600 MHz. Each input stage became a clocked inverter with a weak keeper back from its output, open while `clk_ctl` is low. The bus only drives gates, the local clock sets when every bit moves, and the register added 58 devices to the line (line bench at typical 7.1 against 6.2 CPU minutes, the same range and distortion figures). `clk_ctl` rests low in reset and while the input is lost, so the register then passes the controller's own codes and needs no reset. The latest code output arrives 2.87 ns after `clk_ctl` at slow, before the register opens 3.33 ns after it at 600 MHz, and the constraints required the code outputs by half a cycle less 0.15 ns.
- **Clocked input stages made the falling fine lines trail by 290 to 400 ps.** With clock devices two to three times the input devices in series with the weak fine pull-ups, the late fall that keeps the fine caps from all letting go at once grew far past the 83 to 126 ps of the bus-driven drivers. With the pmos clocks six times their input device, the fine nmos clocks 3, 2 and 1.6 times, and the fine pull-ups 1.55 times their old size (1.1 times at the MSB), the falling lines trailed by 80 to 130 ps at typical and slow (hand decks of the update bench's 127 to 128 case).
- **The register makes the loop delay four cycles.** It opens half a controller cycle after the controller's edge, so a code reaches the line after the next decision has been taken. The model took the share of a step that the next decision still sees from the register lag (1157 ps at typical, 600 MHz: the divider's 555 ps from tap 0 to the falling `clk_ctl` edge, from the power bench, and the register's 602 ps, from the update bench), and the loop bench checked each correction four cycles after its error. Through the update bench the register read a fine step at most 1.67 ps, 127 to 128 3.4 to 9.2 ps and the carry 11.7 to 51.7 ps over the six points with the routed controller's arrivals (update runs of commit 24ed17b).
- **The clocked-stage register broke the model agreement at slow, 600 MHz.** In the clean-clone sign-off of commit bc7b6be the loop bench's phase step there runs from fine 122 to the lock near 134, across 127 to 128, where the update bench reads 9.15 ps for the register against at most 6.3 ps for the drivers before it. The cycle error went -8.0, -9.8, -5.2 ps where the model went -7.1, -5.8, -4.5, and the agreement read 26.5 % against the row's 20 % (13.5 % in the sign-off run of commit 871feaa, before the register). The other five points passed, and typical, 600 MHz read 15.2 %. The register is out of the circuits again, with the controller at a loop delay of three, and is kept in the history. In the loop the register opens at a fixed delay after tap 0, while the update bench sweeps its opening over a whole period, so the next try times the opening to the phase of the line where a many-bit fine change moves the least, and judges it at that phase as well as over the sweep.


## Output and sense buffers under mismatch

- **Spacing under mismatch missed the row with 3.17 degrees** (30 samples at typical, mean plus three sigma). In the worst sample the taps were within -2.2 to +1.6 ps of a quarter period, but the outputs were up to 8.2 ps off. The buffers' first inverter (2/0.13 µm nmos) sees tap edges of about 330 ps, so its threshold mismatch becomes picoseconds. The first nmos is now 6/0.39 µm (nine times the area) and the pmos 10.5/0.13 µm, with the sense buffer scaled alike. The sign-off run's 30 samples then gave 1.71 degrees (mean 0.81, sigma 0.30). A longer pmos as well split the rise and fall delays by 60 ps, so the pmos keeps the short channel.
- **The heavier taps make the reset code long at slow.** Each tap now carries about 6.5 µm² of buffer gate instead of 1.2 µm². At slow, 600 MHz, the line bench's lock moves from (0, 131) to (0, 67), so the reset code (0, 128) is about 80 ps longer than one period and the stage bottom delay is above its 370 ps budget. The whole top level carries more tap load than the line bench, and at slow it reaches a 600 MHz period only near fine code 17 of coarse 0, about 1 % of margin, while the line bench reports 656 MHz. The coarse search does not rely on a short start, but the range margin at slow is gone, and the line bench's tap loads must follow the top level's. This is open.
- **The detector offset sigma is 1.5 to 1.9 ps against its 1.0 ps budget** in the spacing samples, with real tap edges. Its own bench gave 0.97 ps with 200 ps edges. This is open.
- **The code at the detector's balance reads the way the search came from.** When the balance lies within about 0.2 ps of a fine code, the detector's decision-dependent load makes that code read like the decision before it. In an open-loop run held at that code the line delay moved by ±0.2 ps with a period of about six input cycles, following `up` (typical, 10 ps step). The bracket then lands one code either side, and same-seed samples moved by -0.20 and -0.04 degrees between the old search, which came from the short side, and the new one, which comes from the long side.
- **The spacing bench's search spent most of its time on settled cycles.** It now sweeps only the two grid coarse codes that bracket the target, starts from the sweep's code plus the 11 ps by which the running line is shorter than an isolated edge, bounds the detector's balance from both sides at every segment and aims at the middle, with a secant only between segments that read alike. Segments run 5, 4 or 3 input cycles, and the time step is capped at 10 ps, which moves the line delay by 0.3 ps against 2.5 ps (typical, fixed code). A sample takes about half the CPU of the old bench measured alongside it. The 30 samples at typical split between coarse 6 and 7, with alike spreads.
- **An ngspice `let` line with `>` redirected its output.** The search's side test used it, so the secant almost never updated. The comparison uses `gt`.
- **Each spacing sample swept the line in decks that told it nothing.** The sweep decks draw other mismatch than the sample's own spacing deck, so their start code was no better than the nominal run's, and at typical 9 of 30 samples ended at coarse 6 for that reason alone. The sweep cost about 15 CPU seconds and its first aim was 1.5 ps where the samples average -0.3 ps. A sample at its corner's own supply and temperature now starts from the nominal run's long-side code, (7, 101) at typical, (0, 139) at slow and (17, 132) at fast, with the running line's fine step as its first slope (spacing runs of commit e86c470). Samples take 3.8 segments where they took 4.5 and about 1.1 CPU minutes each. Any other frequency or supply still sweeps.
- **The code at the balance depends on the side from which the search comes.** At typical, nominal, code 101 reads long when the run starts there and short when it is entered from code 100, where `up` is high and the line is about 0.8 ps shorter, so the bracket is (100, 101) or (101, 102) and the static spacing 0.186 or 0.395 degrees on one circuit. On the same seeds, samples whose bracket stayed moved by at most 0.024 degrees, and those whose bracket moved a code by 0.04 to 0.22 degrees. The three-sigma figure at typical went from 1.471 to 1.483 degrees. This is the phase detector's decision-dependent load (``bbpd_decision_load`` in the pending list), and a single sample's figure is good to about one code until the drawn detector removes it.


## Corner crossings

- **The fine range is 2.43 coarse steps at ss, 1.14 V, -40 °C** against at least three, because the MOS fine bank loses capacitance at cold while the MIM coarse step does not. The codes still overlap, but relock absorbs less drift there. Listed.
- **The phase detector needs 828 ps to resolve a 0.05 ps skew at ss, cold**, against 833 ps to the retiming edge at 600 MHz. This is met with almost no margin. The corner crossings note gives every figure.

## Model and measurements

- **Chopped decision pairs were misread.** The model's comparator returned numpy booleans, and their sum is a logical OR, so an agreeing pair counted as split and the duty search fell into a unit walk. Decisions are now counted as integers.
- **The averager ladder settles slower in its tail than an unloaded ladder of the same time constant.** The model bench fits the time constant at four settling levels and keeps the largest, so the model never settles faster than the circuit.
- **A comparator with hysteresis reads as an offset common to both chop states** on a rising ramp alone. The model bench ramps up and down in each chop state and reports offset, residual and hysteresis apart.

- **The Python controller of the model differed from the RTL.** Its duty search, choice of N and lock start did not follow the RTL, and cold lock read 2.93 µs at every corner. The rows now run the RTL in Icarus around a cycle model of the analog blocks with the parameters fitted at the corner, and the Python controller is gone.
- **Icarus picked the wrong branch of a case on a string**, and an asynchronous reset that started low saw no edge, so the codes were unknown. The testbench uses plain comparisons and drops the reset after one period.
- **The model bench took 5 to 7 CPU minutes a corner with the code registers in the line.** Each line transient cost about 17 s, and relock needs the line at both drift temperatures, with two probe codes each so that N follows temperature. Without the registers it takes 1.3 to 1.6 CPU minutes (sign-off run).
- **The line sweep's stop conditions failed at coarse 0 at first.** There tap 4 still rises from the supply ramp and dips below mid-supply once the first edge starts, so a plain crossing condition stopped the run early. Each point now pauses when the first edge starts, again when it pulls tap 4 low, and ends when the measured edge raises it. Twelve points at every corner gave the same delays to the femtosecond in 17 to 20 % less CPU.
- **The duty detector bench's ramp ran far past its crossings.** The run now pauses after each decision, turns the ramp 2.5 guessed lags above the later rising crossing and ends two decisions after the last falling one. It fails where a falling crossing comes within 4 measured lags of the turn. ngspice takes fewer than 1000 words in an `alter`, so the source is given 16 cycles at each pause. A sample takes about 15 % fewer input cycles, and five same-seed samples moved by -0.018 % on average, the re-rounding of the falling thresholds.
- **The detector bench spent two fifths of its devices on flops that fed nothing.** The chop and synchronizer flops were 68 of about 153 devices, and a run's cost follows its device count. Only their input gates are kept as the comparator's and the chop line's load, and chop comes from a kit buffer driven with the flop's timing (rising 192 ps and falling 170 ps after `clk_ctl`, against 191 and 170 ps from the flop). The hold went from 24 to 8 cycles, because the preset averager starts within about 0.2 % of its level, and the ramp turns after 2.2 lags, which leaves 4.6 lags before a falling crossing. Seeds 1 and 2 moved by +0.0066 % and -0.0024 %, and a sample takes 1.6 to 1.7 CPU minutes where it took 2.7 on the same machine load. The ramp's length is set by the averager's slowest time constant (about 19 input cycles at typical for each lag), so 345 to 376 input cycles remain.
- **The shorter hold made the detector bench's source update too long for ngspice.** After the ramp's turn the bench gives the source the next sixteen input cycles at every pause, about 1050 characters in one `alter`, and ngspice reads at most 1024 characters of a command. With the old 24-cycle hold the turn came late enough that the ramp's end cut the update short. With the 8-cycle hold it came earlier, and in the clean-clone sign-off of commit 7a956d5 26 of the 30 samples stopped with the garbled command, which the bench caught. The source now gets twelve cycles at a pause, which still covers the tail after the last decision, and the 30 samples read 0.508 % at three sigma in 1.0 to 1.6 CPU minutes each (detector run of commit ce85ffd), against 0.526 % with the earlier bench.


## Jitter estimate

- **Kicks read at the next node lost part of their effect**, because a kick also pulls the node before it through the gate-drain capacitance of the large stage devices. Each kick is read two nodes downstream, less the shift two nodes upstream.
- **Windows cut at a node's own transition lost sensitivity**, because a weakly held node still sets the drive of the next ramp. Each window now runs from the upstream node's 10 % point to the downstream node's 90 % point.
- **Every `.noise` point went through gmin stepping** while stages off the path sat in their high-gain region. Every node is now held at its value of the same instant.
- **The receiver dominates the added jitter** (1.0 to 1.1 ps of the 1.05 to 1.11 ps total at slow, against its 0.8 ps share). Its starved ramps are ten to twenty times as sensitive as the line's nodes, and the starving mirrors copy their bias noise into the ramp current.
- **The receiver's DAC legs raise the added jitter at 45 % input.** The bench used to tie every DAC bit to 0 V and drive a 50 % clock, so the DAC current that the starving mirrors copy into the ramps brought none of its noise. At slow, 450 MHz a 45 % input needs duty code 43 and a 55 % input code -31, and the estimate rises from 1.04 ps at code 0 to 1.23 and 1.02 ps. The bench now runs both duties at their corrected codes, with the input at that duty, and prints the worse. Shorting the starving gates for noise removes 0.84 ps of the receiver's 1.21 ps, nearly all of it flicker and low-frequency noise, so the starving bias is now the largest single share.
- **Two input duties doubled the jitter bench's cost.** The `.noise` analyses now take 32 bias points a period, which moved the 450 MHz figure by under 2 %, every operating point starts from one bias point's node voltages, and the receiver table stops at ±64 codes unless a search leaves that span. Eight kicks a window instead of ten moved the 55 % figure by 8 %, so ten stay. A call still takes about 20 CPU minutes on a loaded machine, three quarters of it in the kick transients, because the four receiver nodes in a row need four kick groups at every offset.
- **The corrected codes come from the receiver table alone.** The duty bench's refinement on the top level's detector costs 3.5 to 5.6 CPU minutes a duty and is not run, so the jitter bench's codes may differ from the duty bench's by a few codes.
- **The jitter estimate moves with the kicked run's time steps.** At 100 steps a period the figure read 1.357 against 1.238 ps. Dropping the line's and buffer's kicks at every other offset read 1.215 and 1.049 ps against 1.238 and 1.019, although thinning a whole run's readings had predicted under 0.001 ps, so the receiver's readings follow the steps that the other kicks force. Reading fewer clean reference cycles moved the figure by up to 0.04 ps. The kick schedule is unchanged.
- **The folded noise spectrum took 27 s of Python a duty.** Splitting the phase at f + m·fin into a factor of f and a factor of the fold gives the same figures in 5.7 s. A version built on small matrix products took 390 s of CPU, because the threaded BLAS spins on a shared machine.
- **The second input duty shares the line's and buffer's noise.** Past the receiver's output both duties run the same waveform, so the 55 % run takes those densities from the 45 % run, shifted by each node's crossing: 144 instead of 356 `.noise` analyses, and the figure moved by 0.0003 ps. A call takes about 16 CPU minutes (slow, 450 MHz, against 17.6 before on the same loaded machine), and three quarters of it is still the kick transients.


## Power

- **The line is 1.5 mW a stage against the plan's 1.0 mW.** A peak current of 2 mA a half at slow sets the inverter size, and the lock delay sets the switched charge. The total (14.0 mW at typical, 600 MHz) still meets the 15 mW row, with little margin.
- **The controller estimate is 2.8 mW against the plan's 1.5 mW.** Of it, 2.1 mW is the clock pins of 270 flops at 150 MHz and stays at any data activity. Clock gating of idle registers is the way down.
- **The controller grew past the power margin.** The warm search, relock walk and N correction took the controller from 3726 to 5041 cells (359 flops), and with a flat activity of 0.1 its estimate rose from 2.8 to 3.8 mW, leaving 0.22 mW of margin on the power row before the code path. Activity taken from a locked run alone brought it to 3.37 mW, because most of it is the flops' clock pins. Seven clock gates (the kit's integrated clock gate) now stop the clocks of registers that hold in lock: the settings, the trial counters, the coarse search, the N measurement, the relock time-out and the search results. The estimate is 1.63 mW, from a gate-level run of the synthesised netlist over 4096 locked cycles read into OpenSTA, and the total is 12.94 mW at typical, 600 MHz, with the code path (power bench). The estimate has no wires and no clock tree.
- **One clock gate over all 62 settings flops broke the flow's fanout limit** (a clock buffer with fanout 16 against 8). The settings are split over two gates by address.
- **The circuit fault on a coarse bit weight turned into a crash** once the line bench began to reject a coarse code that does not raise the delay, and a crash is no catch. The planted fault is now an oversized MSB capacitor, which keeps the codes monotonic and breaks the overlap row.
