// Controller of the touqgen delay-locked loop and its duty-cycle loop.
module touqgen_ctrl #(
    // Controller cycles from a code update to the first range reading taken under it: 3 with the
    // code drivers fed straight from the controller, 4 with a holding register in between.
    parameter int LOOP_DELAY = 3
) (
    input  logic        clk_ctl,
    input  logic        rst_n,
    input  logic        up,
    input  logic [2:0]  rise,
    input  logic [2:0]  fall,
    input  logic        active,
    input  logic        duty_hi,
    input  logic        lost,
    input  logic [3:0]  reg_addr,
    input  logic        reg_wr,
    input  logic [15:0] reg_wdata,
    output logic [4:0]  coarse,
    output logic [7:0]  fine,
    output logic [6:0]  dcc_pu,
    output logic [6:0]  dcc_pd,
    output logic        lost_clear,
    output logic        chop,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        duty_fault
);

    // RESET RELEASE
    logic [1:0] reset_sync;
    logic       reset_n;
    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end
    assign reset_n = reset_sync[1];

    // DECISION PIPELINE
    // Two stages, so a decision changes a code two cycles after it is registered.
    logic       up_q, up_d;
    logic [2:0] rise_q, rise_d;
    logic [2:0] fall_q, fall_d;
    logic       active_q, active_d;
    logic       duty_hi_q, duty_hi_d;
    logic [1:0] lost_sync;
    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            {up_q, up_d}           <= '0;
            {rise_q, rise_d}       <= '0;
            {fall_q, fall_d}       <= '0;
            {active_q, active_d}   <= '0;
            {duty_hi_q, duty_hi_d} <= '0;
            lost_sync              <= '0;
        end else begin
            up_q      <= up;
            rise_q    <= rise;
            fall_q    <= fall;
            active_q  <= active;
            duty_hi_q <= duty_hi;
            up_d      <= up_q;
            rise_d    <= rise_q;
            fall_d    <= fall_q;
            active_d  <= active_q;
            duty_hi_d <= duty_hi_q;
            lost_sync <= {lost_sync[0], lost};
        end
    end

    logic lost_s;
    assign lost_s = lost_sync[1];

    // RANGE CHECK
    logic in_range, too_short, too_long;
    touqgen_range_decode range_decode (
        .rise      (rise_d),
        .fall      (fall_d),
        .active    (active_d),
        .in_range  (in_range),
        .too_short (too_short),
        .too_long  (too_long)
    );

    // STALE READINGS
    // Every code load (a preset, a relock start, a search trial or its result) leaves LOOP_DELAY
    // readings in the pipeline that were taken under the codes before it. They must not count
    // towards the range restart or the fast loss check, so those wait until fresh is set.
    localparam int STALE_WIDTH = $clog2(LOOP_DELAY + 1);
    logic                   code_load;
    logic [STALE_WIDTH-1:0] stale_count;
    logic                   fresh;
    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            stale_count <= STALE_WIDTH'(LOOP_DELAY);
        end else if (code_load) begin
            stale_count <= STALE_WIDTH'(LOOP_DELAY);
        end else if (stale_count != '0) begin
            stale_count <= stale_count - 1'b1;
        end
    end
    assign fresh = (stale_count == '0);

    // REGISTERS
    logic [9:0] window;
    logic [4:0] preset_coarse;
    logic [7:0] preset_fine;
    logic [7:0] preset_step;
    logic [7:0] preset_duty;
    logic [9:0] relock_limit;
    logic [7:0] duty_period;
    logic [4:0] walk_limit;
    logic       cmd_preset;
    logic       cmd_cold;
    logic [3:0] state;
    logic       calibrated;
    logic       codes_valid;
    logic       step_kept;
    logic       locked_q;
    logic [7:0] coarse_step;
    logic signed [7:0] duty_code;

    touqgen_registers registers (
        .clk           (clk_ctl),
        .rst_n         (reset_n),
        .reg_addr      (reg_addr),
        .reg_wr        (reg_wr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .locked        (locked_q && !lost_s), // the raw lost gates the pin alone
        .duty_fault    (duty_fault),
        .calibrated    (calibrated),
        .codes_valid   (codes_valid),
        .step_kept     (step_kept),
        .lost          (lost_s),
        .state         (state),
        .coarse        (coarse),
        .fine          (fine),
        .coarse_step   (coarse_step),
        .duty_code     (duty_code),
        .window        (window),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_step   (preset_step),
        .preset_duty   (preset_duty),
        .relock_limit  (relock_limit),
        .duty_period   (duty_period),
        .walk_limit    (walk_limit),
        .cmd_preset    (cmd_preset),
        .cmd_cold      (cmd_cold)
    );

    // SEQUENCER
    logic       coarse_sar_start, coarse_check_start, coarse_load;
    logic [4:0] coarse_load_value;
    logic       fine_sar_start, fine_sar_short, fine_center, fine_load, step_load;
    logic [7:0] fine_load_value, step_value;
    logic       convert, track, trial_abort;
    logic       duty_search_start, duty_rerun_start, duty_rerun_settle, duty_preset, duty_restart, duty_done;
    logic       duty_ready;
    logic       lock_enable, lock_dropped, run_lost, unreachable;
    logic [7:0] held_fine;
    logic       coarse_done, coarse_picked_more, walk_start, walk_step, check_fail;
    logic       fine_done, convert_done, step_corrected;
    logic [7:0] fine_result;

    touqgen_sequencer sequencer (
        .clk                (clk_ctl),
        .rst_n              (reset_n),
        .lost               (lost_s),
        .cmd_preset         (cmd_preset),
        .cmd_cold           (cmd_cold),
        .preset_coarse      (preset_coarse),
        .preset_fine        (preset_fine),
        .preset_step        (preset_step),
        .relock_limit       (relock_limit),
        .too_short          (too_short),
        .too_long           (too_long),
        .fresh              (fresh),
        .coarse             (coarse),
        .fine               (held_fine),
        .coarse_done        (coarse_done),
        .walk_start         (walk_start),
        .walk_step          (walk_step),
        .check_fail         (check_fail),
        .coarse_step        (coarse_step),
        .step_corrected     (step_corrected),
        .fine_done          (fine_done),
        .fine_result        (fine_result),
        .convert_done       (convert_done),
        .locked             (locked_q),
        .lock_dropped       (lock_dropped),
        .unreachable        (unreachable),
        .duty_done          (duty_done),
        .state              (state),
        .calibrated         (calibrated),
        .codes_valid        (codes_valid),
        .step_kept          (step_kept),
        .lost_clear         (lost_clear),
        .coarse_sar_start   (coarse_sar_start),
        .coarse_check_start (coarse_check_start),
        .coarse_load        (coarse_load),
        .coarse_load_value  (coarse_load_value),
        .fine_sar_start     (fine_sar_start),
        .fine_sar_short     (fine_sar_short),
        .fine_center        (fine_center),
        .fine_load          (fine_load),
        .fine_load_value    (fine_load_value),
        .step_load          (step_load),
        .step_value         (step_value),
        .convert            (convert),
        .track              (track),
        .trial_abort        (trial_abort),
        .duty_search_start  (duty_search_start),
        .duty_rerun_start   (duty_rerun_start),
        .duty_rerun_settle  (duty_rerun_settle),
        .duty_preset        (duty_preset),
        .duty_restart       (duty_restart),
        .lock_enable        (lock_enable)
    );

    // SHARED TRIAL
    logic trial_start, trial_brief, trial_done, trial_more, trial_in_range;
    logic coarse_trial_start, coarse_trial_brief, fine_trial_start;
    assign trial_start = coarse_trial_start || fine_trial_start;
    assign trial_brief = coarse_trial_brief;

    touqgen_trial #(
        .WAIT (LOOP_DELAY)
    ) trial (
        .clk          (clk_ctl),
        .rst_n        (reset_n),
        .start        (trial_start),
        .brief        (trial_brief),
        .abort        (trial_abort),
        .up           (up_d),
        .in_range     (in_range),
        .too_short    (too_short),
        .too_long     (too_long),
        .done         (trial_done),
        .more         (trial_more),
        .all_in_range (trial_in_range)
    );

    // CODES
    logic carry_up, carry_down;

    touqgen_coarse_search coarse_search (
        .clk            (clk_ctl),
        .rst_n          (reset_n),
        .sar_start      (coarse_sar_start),
        .check_start    (coarse_check_start),
        .abort          (trial_abort),
        .load           (coarse_load),
        .load_value     (coarse_load_value),
        .step_up        (carry_up),
        .step_down      (carry_down),
        .walk_limit     (walk_limit),
        .trial_done     (trial_done),
        .trial_more     (trial_more),
        .trial_in_range (trial_in_range),
        .trial_start    (coarse_trial_start),
        .trial_brief    (coarse_trial_brief),
        .coarse         (coarse),
        .done           (coarse_done),
        .picked_more    (coarse_picked_more),
        .walk_start     (walk_start),
        .walk_step      (walk_step),
        .check_fail     (check_fail)
    );

    touqgen_fine_loop #(
        .LOOP_DELAY (LOOP_DELAY)
    ) fine_loop (
        .clk             (clk_ctl),
        .rst_n           (reset_n),
        .sar_start       (fine_sar_start),
        .sar_short       (fine_sar_short),
        .sar_top         (coarse_picked_more),
        .center          (fine_center),
        .abort           (trial_abort),
        .load            (fine_load),
        .load_fine       (fine_load_value),
        .load_step       (step_load),
        .load_step_value (step_value),
        .convert         (convert),
        .track           (track),
        .slow            (locked_q),
        .fresh           (fresh),
        .up              (up_d),
        .coarse_top      (coarse == 5'd31),
        .coarse_bottom   (coarse == 5'd0),
        .trial_done      (trial_done),
        .trial_more      (trial_more),
        .trial_start     (fine_trial_start),
        .fine            (fine),
        .coarse_step     (coarse_step),
        .sar_done        (fine_done),
        .sar_value       (fine_result),
        .convert_done    (convert_done),
        .carry_up        (carry_up),
        .carry_down      (carry_down),
        .step_corrected  (step_corrected),
        .held_fine       (held_fine),
        .run_lost        (run_lost),
        .unreachable     (unreachable)
    );

    assign code_load = coarse_load || fine_load || trial_start || fine_done || fine_center || convert;

    // DUTY LOOP
    touqgen_duty_loop duty_loop (
        .clk          (clk_ctl),
        .rst_n        (reset_n),
        .search_start (duty_search_start),
        .rerun_start  (duty_rerun_start),
        .rerun_settle (duty_rerun_settle),
        .preset       (duty_preset),
        .restart      (duty_restart),
        .preset_code  (preset_duty),
        .track_period (duty_period),
        .duty_hi      (duty_hi_d),
        .code         (duty_code),
        .dcc_pu       (dcc_pu),
        .dcc_pd       (dcc_pd),
        .chop         (chop),
        .fault        (duty_fault),
        .done         (duty_done),
        .ready        (duty_ready)
    );

    // LOCK
    touqgen_lock_detect lock_detect (
        .clk     (clk_ctl),
        .rst_n   (reset_n),
        .enable  (lock_enable),
        .up      (up_d),
        .run_lost (run_lost),
        .ready   (duty_ready),
        .window  (window),
        .locked  (locked_q),
        .dropped (lock_dropped)
    );

    // The pin drops as soon as the loss detector flags a gap, because the controller clock
    // has already stopped by then.
    assign locked = locked_q && !lost;

endmodule
