`timescale 1ps / 1fs

// The controller closed around the cycle model, running one scenario from a parameter file.
module rtl_loop_tb;

    // DUT AND MODEL
    logic        rst_n = 1'b1;
    logic        clk_ctl = 1'b0;
    logic        input_on = 1'b1;
    logic        up, active, duty_hi, lost;
    logic [2:0]  rise, fall;
    logic [3:0]  reg_addr;
    logic        reg_wr;
    logic [15:0] reg_wdata;
    logic [4:0]  coarse;
    logic [7:0]  fine;
    logic [6:0]  dcc_pu, dcc_pd;
    logic        lost_clear, chop, locked, duty_fault;
    logic [15:0] reg_rdata;

    touqgen_ctrl dut (.*);

    touqgen_cycle_model model (.*);

    // SCENARIO SETTINGS
    string  scenario = "";
    integer limit_cycles;        // controller cycles allowed for each lock
    integer hold_cycles;         // lock must hold this long to count
    integer step_cycles;         // cycles traced after the preset loads
    real    restart_periods;     // input periods from the input's return to the first clk_ctl edge
    real    standby_ns;
    real    offset_after_ps;     // line after standby
    real    coarse_step_after_ps;
    real    fine_step_after_ps;
    real    rx_shift_up_after_ps;  // receiver after standby
    real    rx_shift_down_after_ps;
    real    rx_skew_after_ps;
    integer stop_high;           // the input stops high rather than low
    integer preset_coarse;
    integer preset_fine;
    integer preset_step;
    integer preset_duty;
    integer lock_window = 64;    // the register's reset value unless given

    string  required [$] = '{"period_ps", "duty_in", "line_offset_ps", "coarse_step_ps", "fine_step_ps",
                             "rx_shift_up_ps", "rx_shift_down_ps", "rx_skew_ps",
                             "phi_00", "phi_01", "phi_02", "phi_10", "phi_11", "phi_12",
                             "phi_20", "phi_21", "phi_22", "gamma_0", "gamma_1", "gamma_2", "vdd",
                             "cmp_offset_v", "cmp_residual_v", "cmp_hysteresis_v", "pd_offset_ps",
                             "pd_noise_ps", "swallow_ratio", "seed", "limit_cycles", "hold_cycles",
                             "restart_periods"};
    string  seen [$];

    task automatic set(input string name, input real value, output bit found);
        found = 1'b1;
        if (name == "limit_cycles") limit_cycles = $rtoi(value);
        else if (name == "hold_cycles") hold_cycles = $rtoi(value);
        else if (name == "step_cycles") step_cycles = $rtoi(value);
        else if (name == "restart_periods") restart_periods = value;
        else if (name == "standby_ns") standby_ns = value;
        else if (name == "offset_after_ps") offset_after_ps = value;
        else if (name == "coarse_step_after_ps") coarse_step_after_ps = value;
        else if (name == "fine_step_after_ps") fine_step_after_ps = value;
        else if (name == "rx_shift_up_after_ps") rx_shift_up_after_ps = value;
        else if (name == "rx_shift_down_after_ps") rx_shift_down_after_ps = value;
        else if (name == "rx_skew_after_ps") rx_skew_after_ps = value;
        else if (name == "stop_high") stop_high = $rtoi(value);
        else if (name == "preset_coarse") preset_coarse = $rtoi(value);
        else if (name == "preset_fine") preset_fine = $rtoi(value);
        else if (name == "preset_step") preset_step = $rtoi(value);
        else if (name == "preset_duty") preset_duty = $rtoi(value);
        else if (name == "lock_window") lock_window = $rtoi(value);
        else model.set(name, value, found);
    endtask

    function automatic bit was_seen(input string name);
        foreach (seen[i]) if (seen[i] == name) return 1'b1;
        return 1'b0;
    endfunction

    task automatic need(input string name);
        if (!was_seen(name)) $fatal(1, "parameter %s missing", name);
    endtask

    task automatic read_parameters(input string path);
        integer fd, count;
        string  name;
        real    value;
        bit     found;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
        count = $fscanf(fd, "scenario %s\n", scenario);
        if (count != 1) $fatal(1, "parameter file %s does not start with a scenario line", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "garbled line in %s after %0d parameters", path, seen.size());
            if (was_seen(name)) $fatal(1, "parameter %s given twice", name);
            set(name, value, found);
            if (!found) $fatal(1, "unknown parameter %s", name);
            seen.push_back(name);
        end
        $fclose(fd);
        foreach (required[i]) need(required[i]);
        if (scenario == "relock") begin
            need("standby_ns");
            need("offset_after_ps");
            need("coarse_step_after_ps");
            need("fine_step_after_ps");
            need("rx_shift_up_after_ps");
            need("rx_shift_down_after_ps");
            need("rx_skew_after_ps");
            need("stop_high");
        end
        if (scenario == "relock" || scenario == "step") begin
            need("preset_coarse");
            need("preset_fine");
            need("preset_step");
            need("preset_duty");
        end
        if (scenario == "step") need("step_cycles");
        if (scenario != "cold" && scenario != "relock" && scenario != "step") begin
            $fatal(1, "unknown scenario %s", scenario);
        end
    endtask

    // CLOCK
    // clk_ctl is tap 0 divided by four. It stops with the input and restarts a few input
    // periods after it returns, as the divider's release synchronizer allows.
    logic clock_run = 1'b0;
    real  last_edge = 0.0;
    always begin
        wait (clock_run);
        clk_ctl   = 1'b1;
        last_edge = $realtime;
        #(2.0 * model.period_ps);
        clk_ctl = 1'b0;
        #(2.0 * model.period_ps);
    end

    task automatic start_clock();
        #(restart_periods * model.period_ps);
        clock_run = 1'b1;
    endtask

    task automatic stop_clock();
        @(negedge clk_ctl);
        clock_run = 1'b0;
    endtask

    // BENCH HOST
    // Writes the presets, the lock window and track_from_preset on the same cycles as the
    // co-simulation wrapper. The command follows the codes at once and is written again after
    // N, the duty preset and the window, so that the decisions in the controller's pipeline at
    // the second load come from the preset codes, not from the cold search that runs before
    // the first.
    localparam logic [3:0] ADDR_COMMAND = 4'h0;
    localparam logic [3:0] ADDR_STATUS  = 4'h1;
    localparam logic [3:0] ADDR_WINDOW  = 4'h2;
    localparam logic [3:0] ADDR_COARSE  = 4'h3;
    localparam logic [3:0] ADDR_FINE    = 4'h4;
    localparam logic [3:0] ADDR_N       = 4'h5;
    localparam logic [3:0] ADDR_DUTY    = 4'h6;
    localparam logic [3:0] ADDR_LINE    = 4'h7;
    localparam logic [3:0] ADDR_LIVE    = 4'h8;

    logic       host_on = 1'b0;
    logic [3:0] host_step;
    logic [3:0] read_addr = ADDR_STATUS;
    wire        preset_done = host_on && (host_step == 4'd9);

    always @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            host_step <= 4'd0;
            reg_addr  <= ADDR_STATUS;
            reg_wr    <= 1'b0;
            reg_wdata <= 16'd0;
        end else if (!host_on || preset_done) begin
            reg_addr <= read_addr;
            reg_wr   <= 1'b0;
        end else begin
            host_step <= host_step + 4'd1;
            reg_wr    <= (host_step >= 4'd2) && (host_step <= 4'd8);
            case (host_step)
                4'd2: begin reg_addr <= ADDR_COARSE;  reg_wdata <= 16'(preset_coarse); end
                4'd3: begin reg_addr <= ADDR_FINE;    reg_wdata <= 16'(preset_fine); end
                4'd4: begin reg_addr <= ADDR_COMMAND; reg_wdata <= 16'h0001; end
                4'd5: begin reg_addr <= ADDR_N;       reg_wdata <= 16'(preset_step); end
                4'd6: begin reg_addr <= ADDR_DUTY;    reg_wdata <= 16'(preset_duty); end
                4'd7: begin reg_addr <= ADDR_WINDOW;  reg_wdata <= 16'(lock_window); end
                4'd8: begin reg_addr <= ADDR_COMMAND; reg_wdata <= 16'h0001; end
                default: begin reg_addr <= ADDR_STATUS; reg_wdata <= 16'd0; end
            endcase
        end
    end

    // OBSERVERS
    // Sampled at the falling edge of clk_ctl, half a cycle clear of the controller's updates.
    integer cycle = 0;
    integer state = 0;
    integer states_seen = 0;
    integer trace_fd = 0;
    integer decisions_fd = 0;
    real    cycle_start = 0.0;

    always @(posedge clk_ctl) begin
        // the codes seen here are the ones that were live during the cycle now ending
        if (trace_fd != 0 && cycle > 0) begin
            $fdisplay(trace_fd, "%.6e,%0d,%0d,%0d,%0d,%.4f,%.4f,%0d,%0d", cycle_start * 1e-12, coarse, fine,
                      $signed({1'b0, dcc_pu}) - $signed({1'b0, dcc_pd}), chop, model.live_error(),
                      100.0 * model.live_duty(), locked, state);
        end
        // the decisions that the controller's input flops take at this edge
        if (decisions_fd != 0) begin
            $fdisplay(decisions_fd, "%.6e,%0d,%0d,%0d,%0d,%0d", $realtime * 1e-12, up, rise, fall, active, duty_hi);
        end
        cycle       = cycle + 1;
        cycle_start = $realtime;
    end

    always @(negedge clk_ctl) begin
        if (reg_addr == ADDR_STATUS && !reg_wr) begin
            state       = reg_rdata[7:4];
            states_seen = states_seen | (1 << state);
        end
    end

    // LOCK WAIT
    // Counts from `origin` until `locked` has held for hold_cycles. The lock time is the
    // clk_ctl edge at which it last rose, and rise_duty the tap 0 duty live as it rose.
    real rise_duty = 0.0;
    task automatic lock_wait(input string what, input real origin, output real taken_ps);
        integer run, held;
        real    rose;
        run  = 0;
        held = 0;
        rose = 0.0;
        while (held < hold_cycles) begin
            @(negedge clk_ctl);
            run = run + 1;
            if (locked) begin
                if (held == 0) begin
                    rose      = last_edge;
                    rise_duty = model.live_duty();
                end
                held = held + 1;
            end else begin
                held = 0;
            end
            if (run > limit_cycles + hold_cycles) begin
                $display("failed: %s no lock within %0d controller cycles, state %0d, coarse %0d, fine %0d",
                         what, limit_cycles, state, coarse, fine);
                $fatal(1, "no lock");
            end
        end
        taken_ps = rose - origin;
    endtask

    // FIGURES
    task automatic print_codes(input string prefix);
        logic [15:0] line_word, live_word;
        read_addr = ADDR_LINE;
        @(negedge clk_ctl);
        @(negedge clk_ctl);
        line_word = reg_rdata;
        read_addr = ADDR_LIVE;
        @(negedge clk_ctl);
        @(negedge clk_ctl);
        live_word = reg_rdata;
        read_addr = ADDR_STATUS;
        $display("%s_coarse = %0d", prefix, line_word[12:8]);
        $display("%s_fine = %0d", prefix, line_word[7:0]);
        $display("%s_step = %0d", prefix, live_word[7:0]);
        $display("%s_duty_code = %0d", prefix, $signed(live_word[15:8]));
        $display("%s_duty_pct = %.4f", prefix, 100.0 * model.live_duty());
        $display("%s_error_ps = %.4f", prefix, model.live_error());
        $display("%s_line_periods = %.4f", prefix, model.line_delay(coarse, fine) / model.period_ps);
        $display("%s_duty_fault = %0d", prefix, duty_fault);
    endtask

    task automatic report_lock(input string prefix, input real taken_ps);
        $display("%s_ns = %.4f", prefix, taken_ps / 1000.0);
        $display("%s_cycles = %0d", prefix, $rtoi(taken_ps / (4.0 * model.period_ps) + 0.5));
        $display("%s_rise_duty_pct = %.4f", prefix, 100.0 * rise_duty);
    endtask

    // SCENARIOS
    task automatic cold();
        real origin, taken;
        rst_n  = 1'b1;
        origin = $realtime;
        start_clock();
        lock_wait("cold lock", origin, taken);
        report_lock("lock", taken);
        print_codes("lock");
    endtask

    task automatic preset_and_lock(output real origin);
        real taken;
        host_on = 1'b1;
        rst_n   = 1'b1;
        start_clock();
        // The second command is on the bus as preset_done rises, reaches the command register
        // at the next edge and loads the codes at the one after.
        wait (preset_done);
        repeat (2) @(posedge clk_ctl);
        origin = $realtime;
        @(negedge clk_ctl);
        if (coarse != preset_coarse || fine != preset_fine) begin
            $fatal(1, "preset codes %0d, %0d not loaded (live %0d, %0d)", preset_coarse, preset_fine, coarse, fine);
        end
    endtask

    task automatic relock();
        real origin, back, taken;
        preset_and_lock(origin);
        lock_wait("tracking from the preset", origin, taken);
        report_lock("preset_lock", taken);
        print_codes("kept");

        // standby with drift of the line and the receiver
        stop_clock();
        model.stopped_high     = (stop_high != 0);
        input_on               = 1'b0;
        model.line_offset_ps   = offset_after_ps;
        model.coarse_step_ps   = coarse_step_after_ps;
        model.fine_step_ps     = fine_step_after_ps;
        model.rx_shift_up_ps   = rx_shift_up_after_ps;
        model.rx_shift_down_ps = rx_shift_down_after_ps;
        model.rx_skew_ps       = rx_skew_after_ps;
        #(standby_ns * 1000.0);
        input_on    = 1'b1;
        back        = $realtime;
        states_seen = 0;
        start_clock();
        lock_wait("relock", back, taken);
        report_lock("relock", taken);
        $display("relock_states = %0d", states_seen);
        print_codes("relock");
    endtask

    task automatic step();
        real origin;
        preset_and_lock(origin);
        $display("origin_s = %.6e", origin * 1e-12);
        repeat (step_cycles + 1) @(posedge clk_ctl);
    endtask

    // MAIN
    initial begin : main
        string path, trace, decisions;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        read_parameters(path);
        if ($value$plusargs("trace=%s", trace)) begin
            trace_fd = $fopen(trace, "w");
            if (trace_fd == 0) $fatal(1, "cannot write trace %s", trace);
            $fdisplay(trace_fd, "time_s,coarse,fine,duty_code,chop,error_ps,duty_pct,locked,state");
        end
        if ($value$plusargs("decisions=%s", decisions)) begin
            decisions_fd = $fopen(decisions, "w");
            if (decisions_fd == 0) $fatal(1, "cannot write decisions %s", decisions);
            $fdisplay(decisions_fd, "time_s,up,rise,fall,active,duty_hi");
        end

        // The reset falls after time 0 so that every asynchronous reset sees its edge.
        #(1.0 * model.period_ps);
        rst_n = 1'b0;
        #(10.0 * model.period_ps);
        if (scenario == "cold") cold();
        else if (scenario == "relock") relock();
        else step();

        if (trace_fd != 0) $fclose(trace_fd);
        if (decisions_fd != 0) $fclose(decisions_fd);
        $display("finished = 1");
        $finish;
    end

endmodule
