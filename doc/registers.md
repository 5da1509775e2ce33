# Controller registers

The controller `touqgen_ctrl` has sixteen 16-bit addresses on a port synchronous to `clk_ctl`. A write takes effect on the rising edge of `clk_ctl` with `reg_wr` high, and `reg_rdata` follows `reg_addr` combinationally. Unused bits read as zero and addresses 0xB to 0xF read as zero. Codes are written as unsigned binary except the duty code, which is two's complement (a positive code drives `dcc_pu`, a negative one `dcc_pd`).

| Address | Field | Bits | Reset value | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | track_from_preset | 0 | 0 | write | Loads the preset coarse, fine, N and duty codes as live codes, marks the controller calibrated and enters fine tracking (acquisition, one fine step a cycle) with the lock window open. |
| 0x0 | cold_start | 1 | 0 | write | Starts the cold sequence (coarse, fine, N and duty searches). Ignored when bit 0 is set in the same write. |
| 0x1 | locked | 0 | 0 | read | Lock flag, the same as the `locked` pin. |
| 0x1 | duty_fault | 1 | 0 | read | The duty code is at an end with the comparator still asking for more. |
| 0x1 | calibrated | 2 | 0 | read | The coarse, fine, N and duty searches have all completed since the last cold start, or a preset was loaded. |
| 0x1 | lost | 3 | 0 | read | Synchronized `lost` input. |
| 0x1 | state | 7:4 | 0 | read | Sequencer state (table below). |
| 0x2 | window | 9:0 | 64 | read/write | Lock window length in decisions. Values below 8 act as 8. |
| 0x3 | preset_coarse | 4:0 | 0 | read/write | Coarse code loaded by track_from_preset. |
| 0x4 | preset_fine | 7:0 | 128 | read/write | Fine code loaded by track_from_preset. |
| 0x5 | preset_step | 7:0 | 80 | read/write | Coarse step in fine steps (N) loaded by track_from_preset. |
| 0x6 | preset_duty | 7:0 | 0 | read/write | Signed duty code loaded by track_from_preset; -128 is loaded as -127. |
| 0x7 | live_fine | 7:0 | 128 | read | Live fine code. |
| 0x7 | live_coarse | 12:8 | 0 | read | Live coarse code. |
| 0x8 | live_step | 7:0 | 80 | read | Live N, measured by the cold sequence or loaded from the preset. |
| 0x8 | live_duty | 15:8 | 0 | read | Live signed duty code. |
| 0x9 | relock_limit | 9:0 | 200 | read/write | Controller cycles from the start of a relock within which lock must be reached, else the cold sequence runs. |
| 0xA | duty_period | 7:0 | 32 | read/write | Controller cycles between duty steps while tracking. Values below 16 act as 16. |

## Sequencer states

| Code | State | Activity |
|---|---|---|
| 0 | start | first cycle after reset |
| 1 | coarse | 5-bit coarse search at fine code 128 |
| 2 | fine | 8-step fine search |
| 3 | step | fine search at the neighbouring coarse code, which measures N |
| 4 | pick | N is stored and the pair with the fine code nearer 128 is kept |
| 5 | track | fine tracking, lock window open once the duty search is done |
| 6 | center | relock: kept codes converted with N until the fine code is within half a coarse step of 128 |
| 7 | check | relock: kept coarse code and one either side checked at fine code 128 |
| 8 | refine | relock: 8-step fine search |
