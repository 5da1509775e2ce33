# Controller registers

The controller `touqgen_ctrl` has sixteen 16-bit addresses on a port synchronous to `clk_ctl`. A write takes effect on the rising edge of `clk_ctl` with `reg_wr` high, and `reg_rdata` follows `reg_addr` combinationally. Unused bits read as zero and addresses 0xC to 0xF read as zero. Codes are written as unsigned binary except the duty code, which is two's complement (a positive code drives `dcc_pu`, a negative one `dcc_pd`).

Every register holds its reset value while `rst_n` is low and `clk_ctl` runs, also when `rst_n` has been low since power-up. The clock gates of the register groups are open during reset for that reason.

| Parameter | Default | Meaning |
|---|---|---|
| LOOP_DELAY | 3 | Controller cycles from a code update to the first range reading taken under it. It is 3 with the code drivers fed straight from the controller and 4 with the holding register between them. The search trials wait this long, and the readings of this many cycles after a code load are left out of the range restart and the fast loss check. |

| Address | Field | Bits | Reset value | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | track_from_preset | 0 | 0 | write | Loads the preset coarse, fine, N and duty codes as live codes, marks the controller calibrated and its codes valid, and enters fine tracking (acquisition, one fine step a cycle) with the lock window open. |
| 0x0 | cold_start | 1 | 0 | write | Starts the cold sequence (coarse, fine, N and duty searches). Ignored when bit 0 is set in the same write. |
| 0x1 | locked | 0 | 0 | read | Lock flag, the same as the `locked` pin (section Lock below). |
| 0x1 | duty_fault | 1 | 0 | read | The duty code is at an end with the comparator still asking for more. |
| 0x1 | calibrated | 2 | 0 | read | A cold sequence (coarse, fine, N and duty searches) has completed since the last cold start, or a preset was loaded. A warm search or a relock leaves it set. |
| 0x1 | lost | 3 | 0 | read | Synchronized `lost` input. |
| 0x1 | state | 7:4 | 0 | read | Sequencer state (table below). |
| 0x1 | codes_valid | 8 | 0 | read | Codes are kept: the codes at which lock last fell, or the preset codes. Set by a lock or a preset, cleared when a cold sequence or a warm search starts. A gap while it is set relocks from the kept codes, also during a relock, and a gap while it is clear in a calibrated controller runs the warm search. |
| 0x1 | step_kept | 9 | 0 | read | The last search could not measure N, because no neighbouring coarse code keeps its fine code off both ends, so the previous N was kept. Cleared by a measured N, by a correction after a carry and by a preset. |
| 0x2 | window | 9:0 | 64 | read/write | Lock window length in decisions. Values below 8 act as 8. |
| 0x3 | preset_coarse | 4:0 | 0 | read/write | Coarse code loaded by track_from_preset. |
| 0x4 | preset_fine | 7:0 | 128 | read/write | Fine code loaded by track_from_preset. |
| 0x5 | preset_step | 7:0 | 80 | read/write | Coarse step in fine steps (N) loaded by track_from_preset. 0 is loaded as 1. |
| 0x6 | preset_duty | 7:0 | 0 | read/write | Signed duty code loaded by track_from_preset; -128 is loaded as -127. |
| 0x7 | live_fine | 7:0 | 128 | read | Live fine code. |
| 0x7 | live_coarse | 12:8 | 0 | read | Live coarse code. |
| 0x8 | live_step | 7:0 | 80 | read | Live N, measured by the cold sequence or a warm search, corrected after each carry in lock, or loaded from the preset. |
| 0x8 | live_duty | 15:8 | 0 | read | Live signed duty code. |
| 0x9 | relock_limit | 9:0 | 200 | read/write | Controller cycles a relock may go without progress (its start, each walk step, the end of the check or walk) before the warm search takes over. |
| 0xA | duty_period | 7:0 | 32 | read/write | Controller cycles between duty steps while tracking. Values below 16 act as 16. |
| 0xB | walk_limit | 4:0 | 31 | read/write | Walk trials a relock may take past its three checked codes before the warm search takes over. At 0 the relock never walks. The reset value leaves the walk bounded by coarse codes 0 and 31 alone. |

## Sequencer states

| Code | State | Activity |
|---|---|---|
| 0 | start | first cycle after reset |
| 1 | coarse | 5-bit coarse search at fine code 128 |
| 2 | fine | 8-step fine search |
| 3 | step | fine search at a neighbouring coarse code, which measures N (coarse + 1, or coarse - 1 at coarse 31 or when the fine code would fall below 0, and the other side when the search ends at a fine end) |
| 4 | pick | N is stored and the pair with the fine code nearer 128 is kept, or without N the first pair is kept with step_kept set |
| 5 | track | fine tracking, lock window open once the duty search is done |
| 6 | center | relock: kept codes converted with N until the fine code is within half a coarse step of 128 |
| 7 | check | relock: kept coarse code and one either side checked at fine code 128 |
| 8 | refine | relock: 6-step fine search, its top bit known from the check |
| 9 | walk | relock: when all three checked codes read the same side, one coarse code at a time in that direction with two-decision trials until the verdict flips |

## Sequences

The sequencer picks one of three sequences whenever it restarts.

- The cold sequence runs after reset, on cold_start and on a gap before the controller is calibrated. It runs the coarse, fine and N searches and the duty search from code 0.
- The warm search runs when tracking cannot reach the lock: the fine code has moved by two coarse steps (2N fine steps) without the decisions turning, or four short or long verdicts come in a row during tracking. Only readings taken under the codes of the last load count (parameter LOOP_DELAY above). It also runs on a gap while codes_valid is clear, and when a relock fails or makes no progress for relock_limit cycles. It repeats the coarse, fine and N searches and reruns the duty search from the kept duty code. A duty search still running from the cold sequence goes on instead. `locked` waits for both. A warm search started with the input running discards the kept codes.
- A relock runs on a gap while codes_valid is set. It centres the kept codes with N, checks three coarse codes, walks on when they all read the same side, and ends with a short fine search. A gap during a relock, or during tracking after a loss of lock, loads the kept codes again and restarts the relock from them.

## Lock

The window's rule decides lock: `locked` rises at the end of a window whose share of up decisions lies within 15 to 85 %, and falls at the end of one outside 5 to 95 %. A faster check runs beside it.

- Once locked, the fine code takes one step per vote period of LOOP_DELAY + 1 cycles, on a vote of the last four decisions of the period. At a loop delay of 3 a tie holds the code. At 4 a tie follows the last two decisions when they agree, because they are the ones taken under the current code.
- The locked limit cycle makes runs of at most 8 decisions of the same sign at a loop delay of 3 (two vote periods) and 5 at 4 (one vote period).
- A run's 13th decision drops `locked` at once, and the window starts again. By then the decisions have shown a probe twice, which moves the fine code by 4 codes in the run's direction at the 9th decision at a loop delay of 3 and at the 8th at 4. Together with 3 cycles for the detector's retiming, the synchronizer and the lock flag, this drops `locked` within 16 controller cycles of a step that the loop cannot absorb.
- Detector noise ends a run soon after the probe, and the probe is taken back when the run turns. The vote waits out the loop delay after the probe is taken back, because those decisions were taken under the probe.
- Runs start with the first decision taken under the codes of the last load.
- The run that dropped the lock then steps two fine codes a cycle until the decisions turn. Out of lock every other run steps one code a cycle. A step that tracking can reach, such as a supply step within the ±5 % range, is tracked and locks again without a search.

A carry in lock comes from the vote or from a long run that has reached an end of the fine range, and only once the decisions show the end code, so that N can be measured from where the carry happened. No probe is taken within 4 codes of an end, and a run there, or in the lag of a carry, does not drop the lock. When a carry's jump drops the lock, the N measurement waits until lock is back. The kept codes and the start of a relock leave out a probe still in the decision lag.

After a gap the duty loop waits 64 cycles for its averager, which a stopped input leaves near vdd or ground, and `locked` waits for it without holding up the lock window. The receiver drifts with the line during the gap, so the duty code then steps once every 16 cycles while both chop states read the same side, until they part or turn. Once they part, the code walks on past the band by its half width, as slow tracking does, and slow tracking takes over. Most of that correction is done by the time the relock ends.

After a carry in lock, N is taken from the fine code's settled move. The fine code walks until it turns back, is averaged over 64 cycles, and the average is used when the code stayed within four steps. N is then 255.5 less that average after a carry up, or the average plus 0.5 after a carry down. A carry that N cannot make clean is not spread over the stages, because the code bus is shared by all stages.
