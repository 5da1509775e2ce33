`timescale 1ps / 1fs

// Self-checking testbench of touqgen_ctrl closed around the behavioural analog model.
module logic_tb #(
    parameter int LOOP_DELAY = 3   // 4 puts the holding register between the controller and the line
);

    // DUT AND MODEL
    logic        rst_n = 1'b1;
    logic        clk_ctl;
    logic        up, active, duty_hi, lost;
    logic [2:0]  rise, fall;
    logic [3:0]  reg_addr = 4'h0;
    logic        reg_wr = 1'b0;
    logic [15:0] reg_wdata = 16'h0;
    logic [4:0]  coarse;
    logic [7:0]  fine;
    logic [6:0]  dcc_pu, dcc_pd;
    logic        lost_clear, chop, locked, duty_fault;
    logic [15:0] reg_rdata;

    touqgen_ctrl #(
        .LOOP_DELAY (LOOP_DELAY)
    ) dut (.*);

    touqgen_analog_model model (.*);

    initial begin
        if (LOOP_DELAY != 3 && LOOP_DELAY != 4) $fatal(1, "LOOP_DELAY %0d: the model has 3 or 4", LOOP_DELAY);
        model.code_register = (LOOP_DELAY == 4);
    end

    // STATE CODES
    localparam int COARSE = 1;
    localparam int TRACK  = 5;
    localparam int CENTER = 6;
    localparam int CHECK  = 7;
    localparam int REFINE = 8;
    localparam int WALK   = 9;

    // RESULTS
    integer failures = 0;
    integer checks = 0;
    string  missed[$];
    string  case_name = "";

    task automatic check(input string name, input bit pass, input string detail = "");
        checks = checks + 1;
        if (!pass) begin
            failures = failures + 1;
            if (detail == "") begin
                missed.push_back({case_name, ".", name});
            end else begin
                missed.push_back({case_name, ".", name, " (", detail, ")"});
            end
        end
        $display("%s %s.%s %s", pass ? "pass" : "MISS", case_name, name, detail);
    endtask

    // OBSERVERS
    longint cycles = 0;
    logic [15:0] states_seen = '0;
    logic        locked_dropped = 1'b0;
    longint      fine_changes = 0;
    longint      fine_last_change = 0;
    longint      fine_min_interval = 1000000;
    logic [7:0]  fine_previous = 8'd128;
    logic        watch_rate = 1'b0;
    logic        rate_started = 1'b0;
    logic        active_low_seen = 1'b0;
    integer      range_verdicts = 0;

    always @(posedge clk_ctl) begin
        cycles <= cycles + 1;
        states_seen[dut.state] <= 1'b1;
        if (watch_rate && fine !== fine_previous) begin
            fine_changes = fine_changes + 1;
            if (rate_started && cycles - fine_last_change < fine_min_interval) begin
                fine_min_interval = cycles - fine_last_change;
            end
            rate_started     = 1'b1;
            fine_last_change = cycles;
        end
        if (active === 1'b0) active_low_seen = 1'b1;
        if (dut.too_short || dut.too_long) range_verdicts = range_verdicts + 1;
        fine_previous = fine;
    end

    always @(negedge locked) begin
        if (rst_n) locked_dropped = 1'b1;
    end

    // Cycles with `locked` high while the line is more than a tenth of a period off.
    integer locked_off = 0;
    always @(posedge clk_ctl) begin
        if (locked === 1'b1 && (line_error() > 0.1 * model.period || line_error() < -0.1 * model.period)) begin
            locked_off = locked_off + 1;
        end
    end

    real rise_duty_error = 0.0;
    always @(posedge locked) rise_duty_error = duty_error();

    logic calibrated_dropped = 1'b0;
    logic duty_rerun_seen = 1'b0;
    always @(negedge dut.calibrated) begin
        if (rst_n) calibrated_dropped = 1'b1;
    end
    always @(negedge dut.duty_done) begin
        if (rst_n) duty_rerun_seen = 1'b1;
    end

    // HELPERS
    function automatic real line_error();
        return 4.0 * model.stage_delay - model.period;
    endfunction

    function automatic real duty_error();
        return 100.0 * (model.high_width / model.period - 0.5);
    endfunction

    function automatic string fmt(input real value);
        return $sformatf("%0.2f", value);
    endfunction

    task automatic cycles_wait(input integer count);
        repeat (count) @(posedge clk_ctl);
    endtask

    task automatic time_wait(input real ns);
        #(ns * 1000.0);
    endtask

    task automatic reg_write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ctl);
        reg_addr  = address;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge clk_ctl);
        reg_wr    = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk_ctl);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // Waits for lock and returns the time taken in ns, or a negative value.
    task automatic lock_wait(input real limit_ns, output real taken_ns);
        real start;
        start = $realtime;
        taken_ns = -1.0;
        while ($realtime - start < limit_ns * 1000.0) begin
            #1000;
            if (locked === 1'b1) begin
                taken_ns = ($realtime - start) / 1000.0;
                break;
            end
        end
    endtask

    // Model figures back to their defaults, without a reset.
    task automatic prepare(input string name, input real fin_mhz, input real duty);
        case_name            = name;
        model.gate           = 1'b1;
        model.period         = 1.0e6 / fin_mhz;
        model.duty_in        = duty;
        model.stage_drift    = 0.0;
        model.stage_base     = 300.0;
        model.coarse_step    = 20.3;
        model.fine_step      = 0.25;
        model.cmp_offset     = 0.004;
        model.pd_offset      = 0.0;
        model.pd_noise       = 0.7;
        model.rx_skew        = 0.0;
        model.stop_level     = 1'b0;
        reg_addr             = 4'h0;
        reg_wr               = 1'b0;
        $display("-- %s at %0.0f MHz, %0.0f %% input duty", name, fin_mhz, 100.0 * duty);
    endtask

    task automatic restart();
        rst_n                = 1'b0;
        time_wait(50.0);
        rst_n                = 1'b1;
        states_seen          = '0;
        locked_dropped       = 1'b0;
        calibrated_dropped   = 1'b0;
        duty_rerun_seen      = 1'b0;
    endtask

    task automatic setup(input string name, input real fin_mhz, input real duty);
        prepare(name, fin_mhz, duty);
        restart();
    endtask

    // Fine codes in a coarse step, as the model's line has them.
    function automatic real step_truth();
        return model.coarse_step / model.fine_step;
    endfunction

    // Signed duty code that corrects the input duty.
    function automatic integer duty_code_needed();
        return $rtoi((0.5 - model.duty_in) * model.period / model.dcc_step + ((model.duty_in < 0.5) ? 0.5 : -0.5));
    endfunction

    // Codes that put the line at ratio periods; the fine code is chosen near fine_target.
    task automatic preset_line(input real ratio, input integer fine_target, input integer step, input integer duty_code);
        real    codes;
        integer coarse_code, fine_code;
        codes       = (ratio * model.period / 4.0 - model.stage_base - model.stage_drift) / model.fine_step;
        coarse_code = $rtoi((codes - fine_target) / (model.coarse_step / model.fine_step) + 0.5);
        if (coarse_code < 0) coarse_code = 0;
        if (coarse_code > 31) coarse_code = 31;
        fine_code   = $rtoi(codes - coarse_code * model.coarse_step / model.fine_step + 0.5);
        if (fine_code < 0) fine_code = 0;
        if (fine_code > 255) fine_code = 255;
        cycles_wait(8);
        reg_write(4'h3, 16'(coarse_code));
        reg_write(4'h4, 16'(fine_code));
        reg_write(4'h5, 16'(step));
        reg_write(4'h6, 16'(duty_code));
        active_low_seen = 1'b0;
        reg_write(4'h0, 16'h0001);
        cycles_wait(2);
        states_seen    = '0;
        locked_dropped = 1'b0;
    endtask

    task automatic check_lock_quality(input bit duty_too);
        check("locked", locked === 1'b1);
        check("line_error", line_error() > -5.0 && line_error() < 5.0, {fmt(line_error()), " ps"});
        if (duty_too) begin
            check("duty_error", duty_error() > -0.3 && duty_error() < 0.3, {fmt(duty_error()), " %"});
        end
    endtask

    task automatic stop_input(input real ns);
        model.gate = 1'b0;
        time_wait(ns);
        model.gate = 1'b1;
    endtask

    // COLD LOCK
    // The bound at 450 MHz keeps the margin to the 5 us limit, so a longer search shows here.
    localparam real COLD_LOCK_450_NS = 4000.0;

    task automatic case_cold(input real fin_mhz);
        real taken;
        setup($sformatf("cold_%0.0f", fin_mhz), fin_mhz, 0.5);
        lock_wait(5000.0, taken);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        if (fin_mhz == 450.0) begin
            check("lock_time_bound", taken > 0.0 && taken <= COLD_LOCK_450_NS,
                  {fmt(taken), " ns, at most ", fmt(COLD_LOCK_450_NS), " ns"});
        end
        check("calibrated", dut.calibrated === 1'b1);
        check("coarse_step", dut.coarse_step >= 8'd79 && dut.coarse_step <= 8'd83, $sformatf("N = %0d", dut.coarse_step));
        check("no_duty_fault", duty_fault === 1'b0);
        time_wait(2000.0);
        check_lock_quality(1'b1);
        check("lock_held", !locked_dropped);
    endtask

    // DUTY OUT OF RANGE
    task automatic case_duty35();
        real taken;
        setup("duty35", 450.0, 0.35);
        lock_wait(5000.0, taken);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        time_wait(1000.0);
        check("duty_fault", duty_fault === 1'b1);
        check("duty_code_top", dcc_pu == 7'd127 && dcc_pd == 7'd0, $sformatf("pu %0d pd %0d", dcc_pu, dcc_pd));
        check_lock_quality(1'b0);
    endtask

    // START BEYOND TWO PERIODS
    task automatic case_beyond(input real duty, input real ratio);
        real taken;
        setup($sformatf("beyond_%0.0f_%0.2fT", 100.0 * duty, ratio), 600.0, duty);
        time_wait(4000.0);
        preset_line(ratio, 128, 81, duty_code_needed());
        lock_wait(5000.0, taken);
        check("restarted", states_seen[COARSE]);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        time_wait(1500.0);
        check_lock_quality(1'b1);
    endtask

    // STOPPED TAP 4
    task automatic case_stopped();
        real taken;
        setup("stopped_tap4", 600.0, 0.45);
        time_wait(4000.0);
        preset_line(2.3, 200, 81, 0);
        lock_wait(5000.0, taken);
        check("tap4_stopped", active_low_seen);
        check("restarted", states_seen[COARSE]);
        time_wait(1500.0);
        check_lock_quality(1'b0);
    endtask

    // LOSS BEFORE THE FIRST LOCK
    task automatic case_early_loss(input integer at_cycle);
        real    taken;
        longint start;
        setup($sformatf("loss_at_%0d", at_cycle), 450.0, 0.45);
        start = cycles;
        while (cycles - start < at_cycle) @(posedge clk_ctl);
        stop_input(1000.0);
        states_seen = '0;
        lock_wait(5000.0, taken);
        check("cold_after_loss", states_seen[COARSE] && !states_seen[CENTER] && !states_seen[CHECK]);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        time_wait(1000.0);
        check("lost_cleared", lost === 1'b0);
        check("calibrated", dut.calibrated === 1'b1);
        check_lock_quality(1'b1);
    endtask

    // RESET RELEASED WHILE STOPPED
    task automatic case_reset_stopped();
        real taken;
        case_name   = "reset_while_stopped";
        $display("-- %s", case_name);
        model.gate  = 1'b0;
        model.period = 1.0e6 / 450.0;
        model.duty_in = 0.55;
        rst_n       = 1'b0;
        time_wait(200.0);
        rst_n       = 1'b1;
        time_wait(500.0);
        check("outputs_known", !$isunknown({coarse, fine, dcc_pu, dcc_pd, lost_clear, chop, locked, duty_fault}));
        check("reset_codes", coarse == 5'd0 && fine == 8'd128 && dcc_pu == 7'd0 && dcc_pd == 7'd0);
        states_seen = '0;
        model.gate  = 1'b1;
        lock_wait(5000.0, taken);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        check("cold_sequence", states_seen[COARSE] && !states_seen[CHECK]);
        time_wait(1000.0);
        check("lost_cleared", lost === 1'b0);
        check_lock_quality(1'b1);
    endtask

    // RELOCK AFTER DRIFT
    task automatic case_relock(input real drift_ps);
        real         taken;
        real         stop_time;
        logic [4:0]  coarse_kept;
        logic [7:0]  fine_kept;
        logic [6:0]  pu_kept, pd_kept;
        setup($sformatf("relock_drift_%0.0fps", drift_ps), 450.0, 0.5);
        lock_wait(5000.0, taken);
        time_wait(500.0);
        model.gate  = 1'b0;
        stop_time   = $realtime;
        time_wait(80.0);
        check("locked_cleared_at_once", locked === 1'b0);
        coarse_kept = coarse;
        fine_kept   = fine;
        pu_kept     = dcc_pu;
        pd_kept     = dcc_pd;
        model.stage_drift = drift_ps / 4.0;
        time_wait(2000.0);
        check("codes_kept", coarse == coarse_kept && fine == fine_kept && dcc_pu == pu_kept && dcc_pd == pd_kept);
        states_seen = '0;
        model.gate  = 1'b1;
        lock_wait(3000.0, taken);
        check("relock_time", taken > 0.0 && taken < 2000.0, {fmt(taken), " ns"});
        check("relock_path", states_seen[CHECK] && states_seen[REFINE] && !states_seen[COARSE]);
        time_wait(1000.0);
        check_lock_quality(1'b1);
    endtask

    // RELOCK FALLING BACK TO THE WARM SEARCH
    // The walk limit of two codes makes the relock fail, as a broken walk would.
    task automatic case_fallback(input real drift_ps);
        real taken;
        setup($sformatf("relock_fallback_%0.0fps", drift_ps), 450.0, 0.5);
        lock_wait(5000.0, taken);
        reg_write(4'hB, 16'd2);
        time_wait(300.0);
        model.gate = 1'b0;
        time_wait(200.0);
        model.stage_drift = drift_ps / 4.0;
        time_wait(500.0);
        states_seen = '0;
        calibrated_dropped = 1'b0;
        model.gate  = 1'b1;
        lock_wait(5000.0, taken);
        check("checked_then_warm", states_seen[CHECK] && states_seen[COARSE] && !calibrated_dropped);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        time_wait(1000.0);
        check("calibrated", dut.calibrated === 1'b1);
        check_lock_quality(1'b1);
    endtask

    // COARSE CARRY
    // Judged on the codes that the line sees, which the holding register delays by a cycle.
    real        line_previous = 0.0;
    real        carry_jump = 0.0;
    logic [4:0] coarse_previous = 5'd0;
    always @(posedge clk_ctl) begin
        #1;
        if (model.line_coarse != coarse_previous) begin
            carry_jump = 4.0 * model.stage_delay - line_previous;
        end
        line_previous   = 4.0 * model.stage_delay;
        coarse_previous = model.line_coarse;
    end

    task automatic case_carry();
        real        taken;
        logic [4:0] coarse_start;
        setup("coarse_carry", 450.0, 0.5);
        time_wait(4000.0);
        preset_line(1.0, 245, 81, duty_code_needed());
        cycles_wait(2);
        coarse_start = coarse;
        lock_wait(3000.0, taken);
        // Slow line drift that pushes the fine code to its top end.
        repeat (600) begin
            model.stage_drift = model.stage_drift - 0.05;
            cycles_wait(4);
            if (coarse != coarse_start) break;
        end
        cycles_wait(1);
        check("carried", coarse == coarse_start + 5'd1, $sformatf("coarse %0d to %0d, fine %0d", coarse_start, coarse, fine));
        check("carry_step", carry_jump < 2.0 && carry_jump > -2.0, {fmt(carry_jump), " ps"});
        time_wait(1000.0);
        check_lock_quality(1'b0);
        check("lock_held", !locked_dropped);
    endtask

    // STEP RATE IN LOCK
    task automatic case_rate();
        real        taken;
        logic [7:0] low, high;
        setup("lock_step_rate", 600.0, 0.5);
        model.pd_noise = 0.0;
        lock_wait(5000.0, taken);
        time_wait(300.0);
        low  = fine;
        high = fine;
        fine_changes      = 0;
        fine_min_interval = 1000000;
        rate_started      = 1'b0;
        watch_rate        = 1'b1;
        repeat (400) begin
            @(posedge clk_ctl);
            if (fine < low) low = fine;
            if (fine > high) high = fine;
        end
        watch_rate = 1'b0;
        check("steps_taken", fine_changes > 0, $sformatf("%0d steps", fine_changes));
        check("one_per_four", fine_min_interval >= 4, $sformatf("shortest interval %0d cycles", fine_min_interval));
        check("limit_cycle", high - low <= 8'd2, $sformatf("fine %0d to %0d without noise", low, high));
        check("lock_held", !locked_dropped);
        model.pd_noise = 0.7;
    endtask

    // DUTY DRIFT WHILE LOCKED
    task automatic case_duty_drift();
        real taken;
        setup("duty_drift", 600.0, 0.5);
        lock_wait(5000.0, taken);
        repeat (100) begin
            model.duty_in = model.duty_in + 0.0002;
            time_wait(20.0);
        end
        time_wait(3000.0);
        check("follows_in_lock", duty_error() > -0.3 && duty_error() < 0.3, {fmt(duty_error()), " %"});
        check("lock_held", !locked_dropped);
        stop_input(500.0);
        lock_wait(3000.0, taken);
        repeat (100) begin
            model.duty_in = model.duty_in - 0.0002;
            time_wait(20.0);
        end
        time_wait(3000.0);
        check("follows_after_relock", duty_error() > -0.3 && duty_error() < 0.3, {fmt(duty_error()), " %"});
        check_lock_quality(1'b1);
    endtask

    // CHOPPED OFFSET
    task automatic case_chop(input real offset);
        real taken;
        setup($sformatf("chop_offset_%0.1fpct", 100.0 * offset), 450.0, 0.5);
        model.cmp_offset = offset;
        rst_n = 1'b0;
        time_wait(50.0);
        rst_n = 1'b1;
        lock_wait(5000.0, taken);
        time_wait(1500.0);
        check("offset_cancelled", duty_error() > -0.2 && duty_error() < 0.2, {fmt(duty_error()), " %"});
        check_lock_quality(1'b1);
    endtask

    // INTERRUPTED RECALIBRATION
    task automatic case_interrupted();
        real    taken;
        longint start;
        setup("interrupted_recalibration", 450.0, 0.5);
        lock_wait(5000.0, taken);
        time_wait(300.0);
        reg_write(4'h0, 16'h0002);
        start = cycles;
        while (cycles - start < 50) @(posedge clk_ctl);
        check("calibration_cleared", dut.calibrated === 1'b0);
        stop_input(1000.0);
        states_seen = '0;
        lock_wait(5000.0, taken);
        check("cold_after_gap", states_seen[COARSE] && !states_seen[CHECK]);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        time_wait(1000.0);
        check("calibrated", dut.calibrated === 1'b1);
        check_lock_quality(1'b1);
    endtask

    // RELOCK CENTRING WITH N
    logic [4:0] centered_coarse;
    logic [7:0] centered_fine;
    logic [4:0] relock_coarse;
    logic [7:0] relock_fine;
    logic       relock_started = 1'b0;
    always @(posedge clk_ctl) begin
        // the codes that the relock starts from, one cycle after it begins
        relock_started <= dut.sequencer.go_relock;
        if (relock_started) begin
            relock_coarse <= coarse;
            relock_fine   <= fine;
        end
        if (dut.state == CENTER && dut.convert_done) begin
            centered_coarse <= coarse;
            centered_fine   <= fine;
        end
    end

    task automatic case_centering();
        real        taken;
        logic [4:0] coarse_kept;
        logic [7:0] fine_kept;
        integer     expected;
        setup("relock_centering", 450.0, 0.5);
        time_wait(4000.0);
        preset_line(1.0, 225, 81, duty_code_needed());
        lock_wait(3000.0, taken);
        time_wait(300.0);
        model.gate = 1'b0;
        time_wait(200.0);
        coarse_kept = coarse;
        fine_kept   = fine;
        centered_coarse = 5'd0;
        centered_fine   = 8'd0;
        states_seen = '0;
        time_wait(500.0);
        model.gate = 1'b1;
        lock_wait(3000.0, taken);
        expected = relock_fine - dut.coarse_step;
        check("codes_kept", relock_coarse == coarse_kept && $signed({1'b0, relock_fine}) - $signed({1'b0, fine_kept}) <= 2 &&
                            $signed({1'b0, fine_kept}) - $signed({1'b0, relock_fine}) <= 2,
              $sformatf("kept %0d/%0d, at relock %0d/%0d", coarse_kept, fine_kept, relock_coarse, relock_fine));
        check("centred_codes", centered_coarse == relock_coarse + 5'd1 && centered_fine == 8'(expected),
              $sformatf("at relock %0d/%0d, centred %0d/%0d", relock_coarse, relock_fine, centered_coarse, centered_fine));
        check("relock_time", taken > 0.0 && taken < 2000.0, {fmt(taken), " ns"});
        check("relock_path", states_seen[CHECK] && !states_seen[COARSE]);
        time_wait(1000.0);
        check_lock_quality(1'b1);
    endtask

    // SHORT GAPS IN LOCK
    task automatic case_gaps();
        real taken;
        setup("short_gaps", 450.0, 0.5);
        lock_wait(5000.0, taken);
        time_wait(500.0);
        states_seen    = '0;
        locked_dropped = 1'b0;
        range_verdicts = 0;
        for (int gap = 0; gap < 8; gap++) begin
            @(posedge model.tap0);
            while (model.count != 2'(gap % 4)) @(posedge model.tap0);
            #((gap < 4 ? 0.6 : 0.1) * model.period);
            stop_input(10.0);
            time_wait(1500.0);
        end
        check("range_disturbed", range_verdicts > 0, $sformatf("%0d short or long verdicts", range_verdicts));
        check("lock_held", !locked_dropped);
        check("no_restart", !states_seen[COARSE] && !states_seen[CENTER]);
        check("calibrated", dut.calibrated === 1'b1);
        check_lock_quality(1'b1);
    endtask

    // LOCK AT AN END OF THE CODE RANGE
    // No neighbour keeps both fine codes in range, so the search must keep the previous N and
    // flag it rather than take a clamped fine code as N.
    task automatic case_range_end(input integer coarse_code, input integer fine_code, input real fin_mhz,
                                  input real coarse_ps, input real fine_ps);
        real         taken;
        logic [15:0] status;
        prepare($sformatf("lock_end_c%0d_f%0d", coarse_code, fine_code), fin_mhz, 0.5);
        model.coarse_step = coarse_ps;
        model.fine_step   = fine_ps;
        model.stage_base  = model.period / 4.0 - coarse_code * coarse_ps - fine_code * fine_ps;
        restart();
        lock_wait(5000.0, taken);
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        time_wait(1000.0);
        reg_read(4'h1, status);
        check("codes", coarse == 5'(coarse_code) && fine + 8'd3 >= 8'(fine_code) && fine <= 8'(fine_code) + 8'd3,
              $sformatf("coarse %0d fine %0d", coarse, fine));
        check("step_kept", dut.coarse_step == 8'd80 && status[9] === 1'b1,
              $sformatf("N = %0d, status bit %b, true N %0.1f", dut.coarse_step, status[9], step_truth()));
        check_lock_quality(1'b1);
    endtask

    // DUTY SEARCH SETTLING
    // The slow corner's averager and duty step are in the model, so a wait that is too short shows
    // as a wrong flip code. The sweep of input duty puts the thresholds at many places between codes.
    real duty_done_code = 0.0;
    always @(posedge dut.duty_done) duty_done_code = $itor(dut.duty_code);

    task automatic case_duty_settling(input real fin_mhz, input real duty);
        real start;
        real needed;
        prepare($sformatf("duty_settling_%0.0f_%0.1f", fin_mhz, 100.0 * duty), fin_mhz, duty);
        model.dcc_step = 4.0;
        restart();
        start = $realtime;
        while ($realtime - start < 5000000.0 && dut.duty_done !== 1'b1) @(posedge clk_ctl);
        needed = (0.5 - duty) * model.period / model.dcc_step;
        check("search_time", dut.duty_done === 1'b1, {fmt(($realtime - start) / 1000.0), " ns"});
        check("search_code", duty_done_code - needed < 1.0 && needed - duty_done_code < 1.0,
              $sformatf("code %0.0f against %0.2f", duty_done_code, needed));
        model.dcc_step = 2.0;
    endtask

    // RETUNE WITHOUT A GAP
    localparam integer FAST_LOSS_CYCLES = 16;

    task automatic retune(input real to_mhz);
        real    taken;
        real    start;
        logic   fell;
        states_seen        = '0;
        locked_dropped     = 1'b0;
        calibrated_dropped = 1'b0;
        duty_rerun_seen    = 1'b0;
        start              = $realtime;
        locked_off         = 0;
        model.period       = 1.0e6 / to_mhz;
        fell = 1'b0;
        while ($realtime - start < 3000000.0 && !fell) begin
            #1000;
            fell = (locked === 1'b0);
        end
        check("lock_dropped", fell);
        check("locked_while_off", locked_off <= FAST_LOSS_CYCLES,
              $sformatf("%0d cycles, at most %0d", locked_off, FAST_LOSS_CYCLES));
        lock_wait(5000.0 - ($realtime - start) / 1000.0, taken);
        taken = (locked === 1'b1) ? ($realtime - start) / 1000.0 : -1.0;
        check("lock_time", taken > 0.0 && taken < 5000.0, {fmt(taken), " ns from the retune"});
        check("warm_search", states_seen[COARSE] && !states_seen[CENTER] && !states_seen[CHECK] && !calibrated_dropped);
        check("duty_rerun", duty_rerun_seen);
        check("step_measured", $itor(dut.coarse_step) > step_truth() - 1.5 && $itor(dut.coarse_step) < step_truth() + 1.5,
              $sformatf("N = %0d, true %0.1f", dut.coarse_step, step_truth()));
        check("duty_at_lock", duty_error() > -0.3 && duty_error() < 0.3, {fmt(duty_error()), " %"});
        time_wait(1000.0);
        check_lock_quality(1'b1);
        check("lock_held", locked === 1'b1 && !calibrated_dropped);
    endtask

    task automatic case_retune(input real from_mhz, input real to_mhz, input real duty);
        real taken;
        setup($sformatf("retune_%0.0f_to_%0.0f_%0.0f", from_mhz, to_mhz, 100.0 * duty), from_mhz, duty);
        lock_wait(5000.0, taken);
        time_wait(1000.0);
        retune(to_mhz);
    endtask

    // There and back, so that the second retune starts from codes that a warm search found.
    task automatic case_retune_back(input real duty);
        real taken;
        setup($sformatf("retune_450_to_600_and_back_%0.0f", 100.0 * duty), 450.0, duty);
        lock_wait(5000.0, taken);
        time_wait(1000.0);
        retune(600.0);
        case_name = {case_name, ".back"};
        retune(450.0);
    endtask

    // GAP DURING A WARM SEARCH
    task automatic case_warm_gap();
        real taken;
        real start;
        setup("warm_search_gap", 600.0, 0.45);
        lock_wait(5000.0, taken);
        time_wait(1000.0);
        model.period = 1.0e6 / 450.0;
        start = $realtime;
        while ($realtime - start < 3000000.0 && dut.state != COARSE) @(posedge clk_ctl);
        check("warm_started", dut.state == COARSE);
        cycles_wait(40);
        calibrated_dropped = 1'b0;
        stop_input(1000.0);
        states_seen = '0;
        lock_wait(5000.0, taken);
        check("warm_after_gap", states_seen[COARSE] && !states_seen[CENTER] && !states_seen[CHECK] && !calibrated_dropped);
        check("lock_time", taken > 0.0, {fmt(taken), " ns after the gap"});
        check("duty_at_lock", duty_error() > -0.3 && duty_error() < 0.3, {fmt(duty_error()), " %"});
        time_wait(1000.0);
        check("lost_cleared", lost === 1'b0);
        check_lock_quality(1'b1);
    endtask

    // RELOCK BEYOND ONE COARSE CODE
    // Fast-corner line at 450 MHz, 12 ps a stage a coarse step and 81 fine steps to it. The kept
    // fine code sits at the far edge of the centring band, so 4.2 coarse steps of drift put the
    // lock 4.7 codes away.
    task automatic case_relock_walk(input real steps);
        real        taken;
        integer     fine_target;
        prepare($sformatf("relock_walk_%0.1f_steps", steps), 450.0, 0.5);
        model.coarse_step = 12.0;
        model.fine_step   = 0.148;
        model.stage_base  = 356.6;
        restart();
        lock_wait(5000.0, taken);
        fine_target = (steps > 0.0) ? 166 : 90;
        preset_line(1.0, fine_target, 81, duty_code_needed());
        lock_wait(3000.0, taken);
        time_wait(500.0);
        model.gate = 1'b0;
        time_wait(200.0);
        model.stage_drift = steps * model.coarse_step;
        time_wait(800.0);
        states_seen = '0;
        calibrated_dropped = 1'b0;
        model.gate  = 1'b1;
        lock_wait(3000.0, taken);
        check("relock_time", taken > 0.0 && taken < 2000.0, {fmt(taken), " ns"});
        check("relock_path", states_seen[CHECK] && states_seen[WALK] && states_seen[REFINE] && !states_seen[COARSE]);
        time_wait(1000.0);
        check_lock_quality(1'b1);
    endtask

    // N OFF AFTER LOCK, THEN CARRIES
    // The fine step shrinks by a sixth after lock, so N grows by 20 % while the line stays put.
    // The first carry then jumps, N must follow, and the next carry must land within 2 ps.
    task automatic case_step_error();
        real        taken;
        real        old_step;
        logic [4:0] coarse_start;
        setup("step_error_carry", 450.0, 0.5);
        time_wait(4000.0);
        preset_line(1.0, 240, 81, duty_code_needed());
        lock_wait(3000.0, taken);
        time_wait(500.0);
        old_step = model.fine_step;
        model.fine_step  = old_step / 1.2;
        model.stage_base = model.stage_base + $itor(fine) * (old_step - model.fine_step);
        coarse_start = coarse;
        repeat (600) begin
            model.stage_drift = model.stage_drift - 0.05;
            cycles_wait(4);
            if (coarse != coarse_start) break;
        end
        cycles_wait(1);
        check("first_carry", coarse == coarse_start + 5'd1,
              $sformatf("coarse %0d to %0d, jump %0.2f ps with the stale N", coarse_start, coarse, carry_jump));
        time_wait(5000.0);
        check("step_followed", $itor(dut.coarse_step) > step_truth() - 1.5 && $itor(dut.coarse_step) < step_truth() + 1.5,
              $sformatf("N = %0d, true %0.1f", dut.coarse_step, step_truth()));
        check("locked_again", locked === 1'b1);
        coarse_start   = coarse;
        locked_dropped = 1'b0;
        repeat (1500) begin
            model.stage_drift = model.stage_drift - 0.05;
            cycles_wait(4);
            if (coarse != coarse_start) break;
        end
        cycles_wait(1);
        check("second_carry", coarse == coarse_start + 5'd1, $sformatf("coarse %0d to %0d, fine %0d", coarse_start, coarse, fine));
        check("carry_step", carry_jump < 2.0 && carry_jump > -2.0, {fmt(carry_jump), " ps"});
        time_wait(1000.0);
        check_lock_quality(1'b0);
        check("lock_held", !locked_dropped);
    endtask

    // LINE STEP IN LOCK
    // A supply step within the +-5 % range moves the line by several percent, which tracking
    // must absorb without a search.
    task automatic case_line_step(input real fin_mhz, input real share);
        real    taken;
        real    start;
        logic   fell;
        setup($sformatf("line_step_%0.0f_%0.0fpct", fin_mhz, 100.0 * share), fin_mhz, 0.5);
        lock_wait(5000.0, taken);
        time_wait(1000.0);
        states_seen        = '0;
        locked_dropped     = 1'b0;
        calibrated_dropped = 1'b0;
        start              = $realtime;
        model.stage_drift  = model.stage_drift + share * model.stage_delay;
        time_wait(5.0);
        check("step_size", line_error() > 0.9 * share * model.period || line_error() < 0.9 * share * model.period * -1.0,
              {fmt(line_error()), " ps"});
        fell = 1'b0;
        while ($realtime - start < 3000000.0 && !(fell && locked === 1'b1)) begin
            @(posedge clk_ctl);
            fell = fell || (locked === 1'b0);
        end
        taken = (locked === 1'b1) ? ($realtime - start) / 1000.0 : -1.0;
        check("relocked", taken > 0.0, {fmt(taken), " ns from the step", fell ? "" : ", never dropped"});
        check("tracked", !states_seen[COARSE] && !states_seen[CENTER] && !calibrated_dropped);
        time_wait(1000.0);
        check_lock_quality(1'b1);
    endtask

    // DETECTOR NOISE IN LOCK
    // The noise is the jitter row's 1.07 ps at slow on both edges that the detector compares,
    // taken as uncorrelated (1.51 ps rms), so the fast check must ride out the longest runs it makes.
    localparam real MEASURED_NOISE_PS = 1.51;
    localparam integer NOISE_CYCLES = 20000;

    task automatic case_noise(input real fin_mhz);
        real    taken;
        integer run, longest, fast_drops;
        logic   previous;
        setup($sformatf("noise_%0.0f", fin_mhz), fin_mhz, 0.5);
        model.pd_noise = MEASURED_NOISE_PS;
        lock_wait(5000.0, taken);
        time_wait(1000.0);
        locked_dropped = 1'b0;
        run        = 0;
        longest    = 0;
        fast_drops = 0;
        previous   = dut.up_d;
        repeat (NOISE_CYCLES) begin
            @(posedge clk_ctl);
            run      = (dut.up_d === previous) ? run + 1 : 1;
            previous = dut.up_d;
            if (run > longest) longest = run;
            if (dut.run_lost && dut.locked_q) fast_drops = fast_drops + 1;
        end
        check("no_fast_loss", fast_drops == 0 && !locked_dropped,
              $sformatf("%0d fast drops in %0d cycles, longest run %0d", fast_drops, NOISE_CYCLES, longest));
        check_lock_quality(1'b1);
    endtask

    // GAPS DURING A RELOCK
    // Bursts shorter than a relock, each ended by a gap that the loss detector sees, must restart
    // the relock from the kept codes, so the last burst relocks in the relock time.
    task automatic case_bursts();
        real        taken;
        logic [4:0] coarse_kept;
        logic [7:0] fine_kept;
        real        bursts [4] = '{300.0, 700.0, 150.0, 1100.0};
        setup("relock_bursts", 450.0, 0.45);
        lock_wait(5000.0, taken);
        time_wait(1000.0);
        coarse_kept = coarse;
        fine_kept   = dut.fine_loop.held_fine;
        model.gate  = 1'b0;
        time_wait(500.0);
        model.stage_drift = 60.0 / 4.0;
        states_seen = '0;
        calibrated_dropped = 1'b0;
        foreach (bursts[i]) begin
            model.gate = 1'b1;
            time_wait(bursts[i]);
            model.gate = 1'b0;
            time_wait(200.0);
            check($sformatf("gap_%0d_seen", i), lost === 1'b1 && locked === 1'b0);
        end
        check("codes_kept", dut.sequencer.kept_coarse == coarse_kept && dut.sequencer.kept_fine == fine_kept,
              $sformatf("kept %0d/%0d, locked at %0d/%0d", dut.sequencer.kept_coarse, dut.sequencer.kept_fine,
                        coarse_kept, fine_kept));
        model.gate = 1'b1;
        lock_wait(3000.0, taken);
        check("relock_time", taken > 0.0 && taken < 2000.0, {fmt(taken), " ns after the last gap"});
        check("relock_path", states_seen[CHECK] && states_seen[REFINE] && !states_seen[COARSE] && !calibrated_dropped);
        time_wait(1000.0);
        check_lock_quality(1'b1);
    endtask

    // RELOCK AFTER AN INPUT STOPPED HIGH OR LOW
    // A stopped input leaves the duty averager near a rail, and the receiver drifts with the line.
    // Its skew moves by up to 12.4 ps over 40 K in the model bench's receiver runs (slow corner).
    localparam real RECEIVER_DRIFT_PS = 12.4;

    task automatic case_relock_stopped(input logic level, input real receiver_ps, input real duty);
        real   taken;
        string stopped;
        stopped = level ? "high" : "low";
        setup($sformatf("relock_stopped_%s_rx%0.0fps_%0.0f", stopped, receiver_ps, 100.0 * duty), 450.0, duty);
        lock_wait(5000.0, taken);
        time_wait(1000.0);
        model.stop_level = level;
        model.gate       = 1'b0;
        time_wait(500.0);
        model.stage_drift = 100.0 / 4.0;
        model.rx_skew     = receiver_ps;
        time_wait(1500.0);
        states_seen     = '0;
        rise_duty_error = 99.0;
        model.gate      = 1'b1;
        lock_wait(3000.0, taken);
        check("relock_time", taken > 0.0 && taken < 2000.0, {fmt(taken), " ns"});
        check("relock_path", states_seen[CHECK] && !states_seen[COARSE]);
        check("duty_as_locked", rise_duty_error > -0.3 && rise_duty_error < 0.3, {fmt(rise_duty_error), " %"});
        time_wait(1000.0);
        check_lock_quality(1'b1);
    endtask

    // TRACK COMMAND OVER STALE READINGS
    // The host writes the codes and the track command while the cold search's first trial (coarse
    // 16, a line of 1.58 periods at 600 MHz) still fills the pipeline with long readings, then N,
    // the duty preset and the window, and the command again, as the loop bench's host does. Only
    // the readings of the loop delay may read long, and they must not start the warm search.
    integer stale_long = 0;
    integer fresh_long = 0;
    integer since_load = -1;
    always @(posedge clk_ctl) begin
        if (dut.cmd_preset) begin
            since_load <= 0;
        end else if (since_load >= 0) begin
            since_load <= since_load + 1;
        end
        if (since_load >= 0 && dut.state == TRACK && dut.too_long) begin
            if (since_load < LOOP_DELAY) stale_long = stale_long + 1;
            else fresh_long = fresh_long + 1;
        end
    end

    task automatic case_stale_track();
        real    taken;
        real    codes;
        integer coarse_code, fine_code;
        setup("track_over_stale_readings", 600.0, 0.5);
        codes       = (model.period / 4.0 - model.stage_base) / model.fine_step;
        coarse_code = $rtoi((codes - 128.0) / (model.coarse_step / model.fine_step) + 0.5);
        fine_code   = $rtoi(codes - coarse_code * model.coarse_step / model.fine_step + 0.5) + 12;
        while (!(dut.state == COARSE && coarse == 5'd16)) @(posedge clk_ctl);
        since_load = -1;
        reg_write(4'h3, 16'(coarse_code));
        reg_write(4'h4, 16'(fine_code));
        stale_long = 0;
        fresh_long = 0;
        reg_write(4'h0, 16'h0001);
        reg_write(4'h5, 16'd81);
        states_seen = '0;
        reg_write(4'h6, 16'd0);
        reg_write(4'h2, 16'd48);
        check("stale_long_readings", stale_long == LOOP_DELAY,
              $sformatf("%0d long readings in the loop delay after the first command, %0d expected", stale_long, LOOP_DELAY));
        reg_write(4'h0, 16'h0001);
        lock_wait(2000.0, taken);
        check("no_warm_search", !states_seen[COARSE] && fresh_long == 0,
              $sformatf("%0d long readings after the loop delay", fresh_long));
        check("lock_time", taken > 0.0, {fmt(taken), " ns"});
        time_wait(1000.0);
        check_lock_quality(1'b1);
    endtask

    // WATCHDOG
    // A case that hangs ends the run with the cases so far and one more failure.
    localparam real RUN_LIMIT_NS = 1000000.0;
    initial begin
        #(RUN_LIMIT_NS * 1000.0);
        check("finished_in_time", 1'b0);
        report();
    end

    task automatic report();
        if (checks == 0) begin
            case_name = "bench";
            check("cases_ran", 1'b0);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        foreach (missed[i]) begin
            $display("failed: %s", missed[i]);
        end
        $finish;
    endtask

    // TRACE
    // With +trace every controller cycle is printed.
    bit trace_on = 1'b0;
    always @(posedge clk_ctl) begin
        if (trace_on) begin
            $display("%0d st %0d c %0d f %0d s %0d chop %b dh %b up %b r %b f %b a %b lk %b lost %b D-T %0.1f duty %0.2f",
                     cycles, dut.state, coarse, fine, dut.duty_code, chop, duty_hi, up, rise, fall, active,
                     locked, lost, line_error(), duty_error());
        end
    end

    // RUN
    string only = "";
    function automatic bit selected(input string name);
        return only == "" || only == name;
    endfunction

    initial begin
        trace_on = $test$plusargs("trace");
        void'($value$plusargs("case=%s", only));
        time_wait(100.0);
        if (selected("cold")) case_cold(450.0);
        if (selected("cold")) case_cold(600.0);
        if (selected("duty35")) case_duty35();
        if (selected("beyond")) case_beyond(0.45, 2.00);
        if (selected("beyond")) case_beyond(0.45, 2.03);
        if (selected("beyond")) case_beyond(0.45, 2.07);
        if (selected("beyond")) case_beyond(0.55, 2.00);
        if (selected("beyond")) case_beyond(0.55, 2.03);
        if (selected("beyond")) case_beyond(0.55, 2.07);
        if (selected("stopped")) case_stopped();
        if (selected("early_loss")) case_early_loss(40);
        if (selected("early_loss")) case_early_loss(60);
        if (selected("early_loss")) case_early_loss(120);
        if (selected("reset_stopped")) case_reset_stopped();
        if (selected("relock")) case_relock(100.0);
        if (selected("relock")) case_relock(-100.0);
        if (selected("fallback")) case_fallback(-1100.0);
        if (selected("fallback")) case_fallback(450.0);
        if (selected("carry")) case_carry();
        if (selected("rate")) case_rate();
        if (selected("duty_drift")) case_duty_drift();
        if (selected("chop")) case_chop(0.01);
        if (selected("interrupted")) case_interrupted();
        if (selected("centering")) case_centering();
        if (selected("gaps")) case_gaps();
        if (selected("range_end")) case_range_end(0, 17, 600.0, 24.5, 0.25);
        if (selected("range_end")) case_range_end(31, 240, 450.0, 8.1, 0.1);
        for (int step = 0; step <= 10; step++) begin
            if (selected("duty_settling")) case_duty_settling(600.0, 0.45 + 0.01 * step);
        end
        if (selected("retune")) case_retune(600.0, 450.0, 0.45);
        if (selected("retune")) case_retune(600.0, 450.0, 0.55);
        if (selected("retune")) case_retune(450.0, 600.0, 0.45);
        if (selected("retune")) case_retune(450.0, 600.0, 0.55);
        if (selected("retune")) case_retune_back(0.45);
        if (selected("retune")) case_retune_back(0.55);
        if (selected("warm_gap")) case_warm_gap();
        if (selected("relock_walk")) case_relock_walk(4.2);
        if (selected("relock_walk")) case_relock_walk(-4.2);
        if (selected("step_error")) case_step_error();
        if (selected("line_step")) case_line_step(450.0, 0.05);
        if (selected("line_step")) case_line_step(450.0, -0.05);
        if (selected("line_step")) case_line_step(600.0, 0.05);
        if (selected("line_step")) case_line_step(600.0, -0.05);
        if (selected("noise")) case_noise(450.0);
        if (selected("bursts")) case_bursts();
        if (selected("relock_stopped")) case_relock_stopped(1'b1, RECEIVER_DRIFT_PS, 0.45);
        if (selected("relock_stopped")) case_relock_stopped(1'b1, -RECEIVER_DRIFT_PS, 0.55);
        if (selected("relock_stopped")) case_relock_stopped(1'b0, RECEIVER_DRIFT_PS, 0.55);
        if (selected("relock_stopped")) case_relock_stopped(1'b0, -RECEIVER_DRIFT_PS, 0.45);
        if (selected("stale_track")) case_stale_track();
        report();
    end

endmodule
