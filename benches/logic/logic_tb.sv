// Controller testbench
`timescale 1ns / 1ps

module logic_tb;

    localparam int IDLE      = 0;
    localparam int SOFTSTART = 1;
    localparam int COARSE    = 2;
    localparam int FINE      = 3;
    localparam int AMPCAL    = 4;
    localparam int ACQUIRE   = 5;
    localparam int LOCKED    = 6;

    localparam logic [3:0] CTRL_REG   = 4'd0;
    localparam logic [3:0] STATUS_REG = 4'd1;
    localparam logic [3:0] COARSE_REG = 4'd2;
    localparam logic [3:0] FINE_REG   = 4'd3;
    localparam logic [3:0] BIAS_REG   = 4'd4;

    localparam int  MIN_BIAS     = 24;
    localparam int  DEFAULT_BIAS = 40;
    localparam real LANDING_HZ   = 12e6;
    localparam real TIMEOUT_US   = 40.0;
    localparam real DIVIDER_HZ   = 4.1e9;

    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic [3:0] coarse;
    logic [2:0] fine;
    logic [5:0] bias;
    logic       hold;
    logic       cp_en;
    logic       ldo_en;
    logic       lock;
    logic       clk;
    logic       cnt_clk;
    logic       pe;
    logic       amp_hi;

    ctrl dut (
        .clk      (clk),
        .cnt_clk  (cnt_clk),
        .rst_n    (rst_n),
        .amp_hi   (amp_hi),
        .pe       (pe),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .reg_rdata(reg_rdata),
        .coarse   (coarse),
        .fine     (fine),
        .bias     (bias),
        .hold     (hold),
        .cp_en    (cp_en),
        .ldo_en   (ldo_en),
        .lock     (lock)
    );

    loop_model model (
        .coarse (coarse),
        .fine   (fine),
        .bias   (bias),
        .hold   (hold),
        .cp_en  (cp_en),
        .ldo_en (ldo_en),
        .clk    (clk),
        .cnt_clk(cnt_clk),
        .pe     (pe),
        .amp_hi (amp_hi)
    );

    string  case_name;
    integer case_failures   = 0;
    integer cases_run       = 0;
    integer cases_failed    = 0;
    integer unknown_outputs = 0;
    bit     watch           = 0;
    bit     manual_mode     = 0;
    integer visited         = 0;
    integer coincident      = 0;
    real    last_clk_rise   = -1.0;
    real    last_cnt_rise   = -1.0;
    real    reset_release   = 0.0;
    integer normal_coarse   = 7;
    integer normal_fine     = 3;
    integer normal_bias     = 36;
    integer previous_state  = IDLE;

    wire [2:0] state = dut.state;

    // Count unknown outputs at every change and clock edge. The reduction
    // stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    task automatic check_known(input string where);
        if ((^{reg_rdata, coarse, fine, bias, hold, cp_en, ldo_en, lock}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 10)
                $display("NOTE unknown output at %0.3f us (%s): %b %b %b %b %b%b%b%b", $realtime / 1000.0, where,
                         reg_rdata, coarse, fine, bias, hold, cp_en, ldo_en, lock);
        end
    endtask

    always @(reg_rdata or coarse or fine or bias or hold or cp_en or ldo_en or lock)
        if (watch) check_known("change");

    always @(clk) if (watch) check_known("clock edge");

    // Record failures of the current case
    task automatic fail(input string message);
        case_failures = case_failures + 1;
        $display("NOTE %s: %s at %0.3f us", case_name, message, $realtime / 1000.0);
    endtask

    // Hold the invariants of the outputs on every clock
    always @(posedge clk) begin
        if (watch && rst_n) begin
            visited = visited | (1 << state);
            if (cp_en && hold) fail("cp_en is high while hold is high");
            if ((previous_state == COARSE || previous_state == FINE || previous_state == AMPCAL)
                && (!hold || cp_en))
                fail("the loop runs during search or calibration");
            if (!manual_mode && ldo_en && bias < MIN_BIAS)
                fail($sformatf("bias code %0d is under the minimum", bias));
        end
        previous_state = state;
    end

    // Count clk edges that a cnt_clk edge meets within 50 ps
    always @(posedge clk) begin
        last_clk_rise = $realtime;
        if (last_cnt_rise >= 0 && $realtime - last_cnt_rise < 0.05) coincident = coincident + 1;
    end

    always @(posedge cnt_clk) begin
        last_cnt_rise = $realtime;
        if (last_clk_rise >= 0 && $realtime - last_clk_rise < 0.05) coincident = coincident + 1;
    end

    // Register access on the falling edge, one cycle a write
    task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
        reg_addr  = STATUS_REG;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data     = reg_rdata;
        reg_addr = STATUS_REG;
    endtask

    // Wait for a state or for lock, with a limit in us
    task automatic wait_state(input integer wanted, input real limit_us, output bit reached);
        real limit;
        limit = $realtime + limit_us * 1000.0;
        while (state != wanted && $realtime < limit) @(posedge clk);
        reached = state == wanted;
        if (!reached) fail($sformatf("%s not reached within %0.1f us", state_name(wanted), limit_us));
    endtask

    task automatic wait_lock(input real limit_us, output bit reached);
        real limit;
        limit = $realtime + limit_us * 1000.0;
        while (!lock && $realtime < limit) @(posedge clk);
        reached = lock;
        if (!reached) fail($sformatf("no lock within %0.1f us", limit_us));
    endtask

    // Watch lock and the sticky flag for a while
    task automatic hold_lock(input real time_us, output bit held);
        real limit;
        limit = $realtime + time_us * 1000.0;
        held  = 1;
        while ($realtime < limit) begin
            @(posedge clk);
            if (!lock) begin
                fail("lock dropped");
                held = 0;
                return;
            end
        end
    endtask

    task automatic read_status(output bit locked, output bit lol, output bit cal_fail,
                               output bit search_fail);
        logic [7:0] value;
        read_reg(STATUS_REG, value);
        locked      = value[0];
        lol         = value[1];
        cal_fail    = value[2];
        search_fail = value[3];
    endtask

    // Name a state
    function automatic string state_name(input integer code);
        case (code)
            IDLE:      return "IDLE";
            SOFTSTART: return "SOFTSTART";
            COARSE:    return "COARSE";
            FINE:      return "FINE";
            AMPCAL:    return "AMPCAL";
            ACQUIRE:   return "ACQUIRE";
            LOCKED:    return "LOCKED";
            default:   return $sformatf("state %0d", code);
        endcase
    endfunction

    // Report a time, or its absence
    function automatic string after(input bit reached, input real time_us, input string what);
        string text;
        if (reached) text = $sformatf("%0.1f us %s", time_us, what);
        else text = $sformatf("none %s", what);
        return text;
    endfunction

    // Wait for lol, or for lock, which ends the wait too
    task automatic wait_lol(input real limit_us, output bit reached);
        real limit;
        limit = $realtime + limit_us * 1000.0;
        while (!dut.lol && !lock && $realtime < limit) @(posedge clk);
        reached = dut.lol;
        if (lock) fail("lock asserted");
        else if (!reached) fail($sformatf("lol not set within %0.1f us", limit_us));
    endtask

    // Check the time-out from the start of ACQUIRE, and the retry at COARSE
    task automatic expect_timeout(input real acquire_time, input bit relock, output string outcome);
        bit reached;
        real timeout_us;
        wait_lol(TIMEOUT_US + 20.0, reached);
        timeout_us = ($realtime - acquire_time) / 1000.0;
        if (reached && (timeout_us < TIMEOUT_US - 0.5 || timeout_us > TIMEOUT_US + 0.5))
            fail($sformatf("lol %0.2f us after ACQUIRE, not %0.1f us", timeout_us, TIMEOUT_US));
        repeat (3) @(posedge clk);
        if (relock && state != COARSE) fail($sformatf("%s after the time-out, not COARSE", state_name(state)));
        if (!relock && state != LOCKED) fail($sformatf("%s after the time-out, not LOCKED", state_name(state)));
        outcome = $sformatf("lol %s, then %s", after(reached, timeout_us, "after ACQUIRE"), state_name(state));
    endtask

    // Wait for a bias code on the outputs
    task automatic wait_bias(input integer code, input real limit_us, output bit reached);
        real limit;
        limit = $realtime + limit_us * 1000.0;
        while (bias != code && $realtime < limit) @(posedge clk);
        reached = bias == code;
        if (!reached) fail($sformatf("bias code %0d not tried within %0.1f us", code, limit_us));
    endtask

    // Hold the bias to one code until a state is reached
    task automatic hold_bias(input integer code, input integer until_state, input real limit_us);
        real limit;
        bit reported;
        limit    = $realtime + limit_us * 1000.0;
        reported = 0;
        while (state != until_state && $realtime < limit) begin
            @(posedge clk);
            if (bias != code && !reported) begin
                fail($sformatf("bias code %0d in %s, not %0d", bias, state_name(state), code));
                reported = 1;
            end
        end
        if (state != until_state) fail($sformatf("%s not reached within %0.1f us", state_name(until_state), limit_us));
    endtask

    // Put the model back to its defaults and reset the controller
    task automatic start_case(input string name);
        case_name             = name;
        case_failures         = 0;
        manual_mode           = 0;
        model.table_shift     = 0.0;
        model.freq_step       = 0.0;
        model.divider_limit   = 10e9;
        model.pump_stuck      = 0;
        model.vctrl_forced    = -1.0;
        model.trip_code       = 37;
        model.drop_toggles    = 0;
        model.clk_delay       = 1.0;
        model.cnt_delay       = 4.0;
        model.jitter_ps       = 0;
        rst_n                 = 1'b0;
        #200;
        visited               = 0;
        rst_n                 = 1'b1;
        reset_release         = $realtime;
        repeat (4) @(posedge clk);
    endtask

    task automatic end_case(input string detail);
        cases_run = cases_run + 1;
        if (case_failures > 0) cases_failed = cases_failed + 1;
        $display("CASE %s %s %s", case_name, case_failures > 0 ? "FAIL" : "PASS", detail);
    endtask

    // Check that the codes land the oscillator near 4.0 GHz at vmid
    task automatic check_landing();
        real error;
        error = model.band_frequency(coarse, fine) - 4.0e9;
        if (error > LANDING_HZ || error < -LANDING_HZ)
            fail($sformatf("codes %0d/%0d land %0.1f MHz from 4.0 GHz", coarse, fine, error / 1e6));
    endtask

    // Wait for lock, then check the band and the calibrated code of a normal lock
    task automatic lock_as_normal(input string when, output bit reached);
        wait_lock(150.0, reached);
        if (reached) begin
            check_landing();
            if (bias != normal_bias) fail($sformatf("bias code %0d %s, not %0d", bias, when, normal_bias));
        end
    endtask

    // Run the whole sequence to lock and check the flags
    task automatic expect_lock(input bit want_cal_fail, output real lock_us);
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        wait_lock(150.0, reached);
        lock_us = ($realtime - reset_release) / 1000.0;
        if (!reached) return;
        check_landing();
        read_status(locked, lol, cal_fail, search_fail);
        if (!locked) fail("STATUS does not show lock");
        if (lol) fail("lol is set");
        if (search_fail) fail("search_fail is set");
        if (cal_fail != want_cal_fail) fail($sformatf("cal_fail is %0d", cal_fail));
        if (visited != 'b1111111) fail($sformatf("states visited %b", visited));
    endtask

    // Cases
    task automatic reset_test();
        case_name     = "reset_test";
        case_failures = 0;
        #2;
        watch = 1;
        check_known("reset asserted without a clock");
        if (ldo_en !== 1'b0 || hold !== 1'b1 || cp_en !== 1'b0 || lock !== 1'b0)
            fail("loop controls not at their reset values");
        if (coarse !== 4'd8 || fine !== 3'd4 || bias !== 6'(DEFAULT_BIAS) || reg_rdata !== 8'd0)
            fail("codes not at their reset values");
        model.clk_enable = 1;
        #300;
        if (ldo_en !== 1'b0) fail("ldo_en rose during reset");
        rst_n = 1'b1;
        reset_release = $realtime;
        repeat (6) @(posedge clk);
        if (ldo_en !== 1'b1) fail("ldo_en did not rise after reset");
        if (hold !== 1'b1 || cp_en !== 1'b0) fail("loop released at start-up");
        end_case("");
    endtask

    task automatic normal_lock();
        real lock_us;
        bit reached;
        start_case("normal_lock");
        expect_lock(0, lock_us);
        if (bias != model.trip_code - 1) fail($sformatf("bias code %0d, edge below %0d", bias, model.trip_code));
        normal_coarse = coarse;
        normal_fine   = fine;
        normal_bias   = bias;
        hold_lock(20.0, reached);
        end_case($sformatf("lock at %0.1f us, codes %0d/%0d/%0d, %0.2f MHz from 4.0 GHz at vmid",
                           lock_us, coarse, fine, bias,
                           (model.band_frequency(coarse, fine) - 4.0e9) / 1e6));
    endtask

    task automatic cal_unreachable();
        real lock_us;
        start_case("cal_unreachable");
        model.trip_code = 64;
        expect_lock(1, lock_us);
        if (bias != DEFAULT_BIAS) fail($sformatf("bias code %0d is not the default", bias));
        end_case($sformatf("cal_fail, bias %0d, lock at %0.1f us", bias, lock_us));
    endtask

    task automatic cal_every_code_past();
        real lock_us;
        start_case("cal_every_code_past");
        model.trip_code = 0;
        expect_lock(1, lock_us);
        if (bias != DEFAULT_BIAS) fail($sformatf("bias code %0d is not the default", bias));
        end_case($sformatf("cal_fail, bias %0d, lock at %0.1f us", bias, lock_us));
    endtask

    task automatic search_edge(input string name, input real shift, input integer edge_code);
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        start_case(name);
        model.table_shift = shift;
        wait_state(ACQUIRE, 150.0, reached);
        read_status(locked, lol, cal_fail, search_fail);
        if (!search_fail) fail("search_fail is not set");
        if (coarse != edge_code) fail($sformatf("coarse code %0d, not the edge %0d", coarse, edge_code));
        end_case($sformatf("search_fail, codes %0d/%0d", coarse, fine));
    endtask

    task automatic divider_limit();
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        string  halved_codes;
        integer fault_trial;
        real lock_us;
        start_case("divider_limit");
        model.divider_limit = DIVIDER_HZ;

        // Count the coarse trials that the divider halves, and see the fault flagged
        wait_state(COARSE, 30.0, reached);
        halved_codes = "";
        fault_trial  = -1;
        while (state == COARSE) begin
            @(posedge clk);
            if (dut.search.counter.counting && dut.search.counter.timer == 0
                && model.band_frequency(coarse, fine) > DIVIDER_HZ)
                halved_codes = {halved_codes, $sformatf(" %0d", coarse)};
            if (dut.search_fail && fault_trial < 0) fault_trial = coarse;
        end
        if (halved_codes == "") fail("no coarse trial ran above the divider's limit");
        if (fault_trial < 0) fail("search_fail did not rise during the coarse search");

        // The search steps away from the halved bands and the loop locks
        wait_lock(150.0, reached);
        lock_us = ($realtime - reset_release) / 1000.0;
        if (reached) begin
            check_landing();
            if (coarse != normal_coarse || fine != normal_fine)
                fail($sformatf("codes %0d/%0d, not %0d/%0d as without the limit", coarse, fine,
                               normal_coarse, normal_fine));
            if (bias != model.trip_code - 1) fail($sformatf("bias code %0d, edge below %0d", bias, model.trip_code));
            read_status(locked, lol, cal_fail, search_fail);
            if (!search_fail) fail("search_fail is not set");
            if (lol) fail("lol is set");
        end
        end_case($sformatf("count halved on coarse%s, search_fail at coarse %0d, lock %s on codes %0d/%0d, %0.2f MHz from 4.0 GHz at vmid",
                           halved_codes, fault_trial, after(reached, lock_us, "from reset"), coarse, fine,
                           (model.band_frequency(coarse, fine) - 4.0e9) / 1e6));
    endtask

    task automatic lock_count_edge();
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        real clk_rise, cnt_rise;
        real lock_us;
        integer met;
        bit held;
        start_case("lock_count_edge");
        model.clk_delay = 1.0;
        model.cnt_delay = 1.0;
        model.jitter_ps = 30;
        wait_state(ACQUIRE, 150.0, reached);
        #6000;

        // Move cnt_clk by one feedback cycle if it rises on the falling clk edge
        @(posedge cnt_clk) cnt_rise = $realtime;
        @(posedge clk) clk_rise = $realtime;
        if (clk_rise - cnt_rise > 4.0 && clk_rise - cnt_rise < 12.0) model.drop_toggles = 1;

        wait_lock(50.0, reached);
        lock_us = ($realtime - reset_release) / 1000.0;
        coincident = 0;
        hold_lock(40.0, held);
        met = coincident;
        read_status(locked, lol, cal_fail, search_fail);
        if (lol) fail("lol is set");
        if (held && met < 1000) fail($sformatf("only %0d clk edges met a cnt_clk edge", met));
        end_case($sformatf("lock at %0.1f us, %0d of 2500 clk edges in 40 us within 50 ps of a cnt_clk edge",
                           lock_us, met));
    endtask

    task automatic slip(input bit relock);
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        bit pe_seen;
        real lock_us, limit;
        start_case(relock ? "slip_relock" : "slip_no_relock");
        if (!relock) write_reg(CTRL_REG, 8'h01);
        wait_lock(150.0, reached);
        hold_lock(5.0, reached);

        // Lose two cnt_clk counts while the phase stays clean
        model.drop_toggles = 4;
        pe_seen = 0;
        limit = $realtime + 1000.0;
        while (lock && $realtime < limit) begin
            @(posedge clk);
            if (pe) pe_seen = 1;
        end
        if (lock) fail("lock stays after a slip of two counts");
        if (pe_seen) fail("pe rose, so the slip rule is not what dropped lock");
        read_status(locked, lol, cal_fail, search_fail);
        if (!lol) fail("lol is not set");
        repeat (4) @(posedge clk);
        if (relock && state != COARSE && state != FINE) fail($sformatf("%s after lol, not COARSE", state_name(state)));
        if (!relock && state != LOCKED) fail($sformatf("%s after lol, not LOCKED", state_name(state)));

        // Relock, with lol kept until it is cleared
        limit = $realtime;
        wait_lock(relock ? 150.0 : 10.0, reached);
        lock_us = ($realtime - limit) / 1000.0;
        read_status(locked, lol, cal_fail, search_fail);
        if (!lol) fail("lol did not stay set");
        write_reg(STATUS_REG, 8'h02);
        read_status(locked, lol, cal_fail, search_fail);
        if (lol) fail("lol did not clear");
        end_case($sformatf("lol set, lock again after %0.1f us", lock_us));
    endtask

    task automatic frequency_step();
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        integer first_coarse;
        real lock_us, limit;
        start_case("frequency_step");
        wait_lock(150.0, reached);
        first_coarse = coarse;
        hold_lock(5.0, reached);

        // Step the free-running frequency by 100 MHz
        model.freq_step = 100e6;
        limit = $realtime + 20000.0;
        while (lock && $realtime < limit) @(posedge clk);
        if (lock) fail("lock stays after a 100 MHz step");
        read_status(locked, lol, cal_fail, search_fail);
        if (!lol) fail("lol is not set");
        limit = $realtime;
        wait_lock(150.0, reached);
        lock_us = ($realtime - limit) / 1000.0;
        check_landing();
        if (coarse == first_coarse) fail("the coarse band did not move");
        end_case($sformatf("lol set, lock again after %0.1f us, coarse %0d to %0d",
                           lock_us, first_coarse, coarse));
    endtask

    task automatic reset_restart();
        bit reached;
        real lock_us, relock_us, restart_time;
        integer trial;
        start_case("reset_restart");

        // Reset in the middle of the fine search
        wait_state(FINE, 100.0, reached);
        #5000;
        rst_n = 1'b0;
        #1;
        if (ldo_en !== 1'b0 || hold !== 1'b1 || cp_en !== 1'b0 || lock !== 1'b0)
            fail("loop controls not at their reset values");
        if (coarse !== 4'd8 || fine !== 3'd4 || bias !== 6'(DEFAULT_BIAS))
            fail("codes not at their reset values");
        #100;
        rst_n = 1'b1;
        reset_release = $realtime;
        visited = 0;

        // Lock after the reset
        lock_as_normal("after the reset", reached);
        lock_us = ($realtime - reset_release) / 1000.0;

        // Restart in lock, which keeps the calibrated code until the next calibration
        write_reg(CTRL_REG, 8'h07);
        repeat (3) @(posedge clk);
        if (state != SOFTSTART) fail($sformatf("%s after restart, not SOFTSTART", state_name(state)));
        if (!ldo_en) fail("ldo_en fell at restart");
        hold_bias(normal_bias, AMPCAL, 150.0);

        // Restart again on the first trial code, which must not stay on the tail
        while (bias == normal_bias && state == AMPCAL) @(posedge clk);
        trial = bias;
        write_reg(CTRL_REG, 8'h07);
        repeat (4) @(posedge clk);
        if (state != SOFTSTART) fail($sformatf("%s after restart, not SOFTSTART", state_name(state)));
        if (bias != DEFAULT_BIAS) fail($sformatf("bias code %0d after restart at trial %0d, not the default", bias, trial));
        restart_time = $realtime;
        hold_bias(DEFAULT_BIAS, AMPCAL, 150.0);
        lock_as_normal("after the rerun", reached);
        relock_us = ($realtime - restart_time) / 1000.0;
        end_case($sformatf("lock %0.1f us after the reset, restart on trial %0d, lock %s with bias %0d",
                           lock_us, trial, after(reached, relock_us, "after it"), bias));
    endtask

    task automatic manual_codes();
        bit reached;
        logic [7:0] value;
        real lock_us;
        start_case("manual_codes");
        manual_mode = 1;
        write_reg(COARSE_REG, 8'(normal_coarse));
        write_reg(FINE_REG, 8'(normal_fine));
        write_reg(BIAS_REG, 8'(normal_bias));
        write_reg(CTRL_REG, 8'h0d);
        wait_lock(150.0, reached);
        lock_us = ($realtime - reset_release) / 1000.0;
        if (visited & ((1 << COARSE) | (1 << FINE) | (1 << AMPCAL))) fail("a search ran in manual mode");
        if (coarse != normal_coarse || fine != normal_fine || bias != normal_bias)
            fail($sformatf("codes %0d/%0d/%0d, not the written ones", coarse, fine, bias));
        read_reg(COARSE_REG, value);
        if (value != normal_coarse) fail("coarse register reads back wrong");
        read_reg(BIAS_REG, value);
        if (value != normal_bias) fail("bias register reads back wrong");
        end_case($sformatf("codes %0d/%0d/%0d, lock at %0.1f us", coarse, fine, bias, lock_us));
    endtask

    task automatic cp_en_stuck_low();
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        real acquire_time, lock_us, release_time;
        string outcome;
        start_case("cp_en_stuck_low");
        model.pump_stuck = 1;
        wait_state(ACQUIRE, 150.0, reached);
        acquire_time = $realtime;
        repeat (2) @(posedge clk);
        if (!cp_en) fail("cp_en is not raised by the controller");

        // lol at the time-out and a retry from COARSE
        expect_timeout(acquire_time, 1, outcome);

        // The retry locks once the pump works
        model.pump_stuck = 0;
        release_time = $realtime;
        wait_lock(150.0, reached);
        lock_us = ($realtime - release_time) / 1000.0;
        if (reached) begin
            check_landing();
            read_status(locked, lol, cal_fail, search_fail);
            if (!lol) fail("lol did not stay set");
        end
        end_case($sformatf("%s, lock %s", outcome, after(reached, lock_us, "after the pump came back")));
    endtask

    task automatic vctrl_at_rail();
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        real acquire_time, lock_us, release_time;
        string first, second;
        start_case("vctrl_at_rail");
        model.vctrl_forced = 0.35;
        wait_state(ACQUIRE, 150.0, reached);
        acquire_time = $realtime;
        expect_timeout(acquire_time, 1, first);

        // Clear lol, and the retry times out again while vctrl stays at its rail
        write_reg(STATUS_REG, 8'h02);
        read_status(locked, lol, cal_fail, search_fail);
        if (lol) fail("lol did not clear");
        wait_state(ACQUIRE, 150.0, reached);
        acquire_time = $realtime;
        expect_timeout(acquire_time, 1, second);

        // Release vctrl, and the next retry locks
        model.vctrl_forced = -1.0;
        release_time = $realtime;
        wait_lock(150.0, reached);
        lock_us = ($realtime - release_time) / 1000.0;
        if (reached) check_landing();
        end_case($sformatf("%s; %s; lock %s", first, second, after(reached, lock_us, "after the release")));
    endtask

    task automatic timeout_no_relock();
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        integer first_coarse, first_fine;
        real acquire_time, lock_us, release_time, limit;
        string outcome;
        start_case("timeout_no_relock");
        write_reg(CTRL_REG, 8'h01);
        model.pump_stuck = 1;
        wait_state(ACQUIRE, 150.0, reached);
        acquire_time = $realtime;
        first_coarse = coarse;
        first_fine   = fine;

        // lol at the time-out, and the loop keeps running on its codes
        expect_timeout(acquire_time, 0, outcome);
        limit = $realtime + 5000.0;
        while ($realtime < limit) begin
            @(posedge clk);
            if (state != LOCKED || !cp_en || hold) begin
                fail($sformatf("%s, cp_en %0d, hold %0d after the time-out without auto_relock",
                               state_name(state), cp_en, hold));
                break;
            end
        end

        // Lock in LOCKED once the pump works
        model.pump_stuck = 0;
        release_time = $realtime;
        wait_lock(20.0, reached);
        lock_us = ($realtime - release_time) / 1000.0;
        if (coarse != first_coarse || fine != first_fine) fail("the codes changed without auto_relock");
        read_status(locked, lol, cal_fail, search_fail);
        if (!lol) fail("lol did not stay set");
        end_case($sformatf("%s, lock %s", outcome, after(reached, lock_us, "after the pump came back")));
    endtask

    task automatic ampcal_abort();
        bit reached;
        real lock_us;
        start_case("ampcal_abort");

        // Restart on trial 48, past the edge
        wait_state(AMPCAL, 150.0, reached);
        wait_bias(48, 10.0, reached);
        write_reg(CTRL_REG, 8'h07);
        repeat (3) @(posedge clk);
        if (state != SOFTSTART) fail($sformatf("%s after restart, not SOFTSTART", state_name(state)));
        hold_bias(DEFAULT_BIAS, AMPCAL, 150.0);

        // Clear enable on trial 48 of the rerun
        wait_bias(48, 10.0, reached);
        write_reg(CTRL_REG, 8'h04);
        repeat (4) @(posedge clk);
        if (state != IDLE) fail($sformatf("%s with enable clear, not IDLE", state_name(state)));
        if (bias != DEFAULT_BIAS) fail($sformatf("bias code %0d with enable clear, not the default", bias));
        write_reg(CTRL_REG, 8'h05);
        hold_bias(DEFAULT_BIAS, AMPCAL, 150.0);

        // Set manual on trial 48, then clear it, and the search runs at the default code
        wait_bias(48, 10.0, reached);
        manual_mode = 1;
        write_reg(CTRL_REG, 8'h0d);
        #2000;
        write_reg(CTRL_REG, 8'h05);
        manual_mode = 0;
        repeat (3) @(posedge clk);
        if (state != COARSE) fail($sformatf("%s after manual is cleared, not COARSE", state_name(state)));
        hold_bias(DEFAULT_BIAS, AMPCAL, 150.0);

        // The last run calibrates and locks
        lock_as_normal("at lock", reached);
        lock_us = ($realtime - reset_release) / 1000.0;
        end_case($sformatf("aborts by restart, enable and manual on trial 48, lock %s on codes %0d/%0d/%0d",
                           after(reached, lock_us, "from reset"), coarse, fine, bias));
    endtask

    task automatic manual_exit();
        bit reached;
        bit locked, lol, cal_fail, search_fail;
        bit restarted;
        integer manual_fine;
        real lock_us, exit_time;
        start_case("manual_exit");

        // Lock in manual mode one fine code off the searched band, without auto_relock
        manual_mode = 1;
        manual_fine = normal_fine + 1;
        write_reg(COARSE_REG, 8'(normal_coarse));
        write_reg(FINE_REG, 8'(manual_fine));
        write_reg(BIAS_REG, 8'(normal_bias));
        write_reg(CTRL_REG, 8'h09);
        wait_lock(150.0, reached);
        hold_lock(5.0, reached);

        // Clear manual: the pump stops before the codes change
        write_reg(CTRL_REG, 8'h01);
        manual_mode = 0;
        exit_time = $realtime;
        restarted = 0;
        while (!restarted && $realtime < exit_time + 1000.0) begin
            @(posedge clk);
            if ((cp_en || !hold || lock) && (coarse != normal_coarse || fine != manual_fine || bias != normal_bias)) begin
                fail($sformatf("codes %0d/%0d/%0d applied with cp_en %0d, hold %0d, lock %0d",
                               coarse, fine, bias, cp_en, hold, lock));
                break;
            end
            restarted = state == COARSE;
        end
        if (!restarted) fail($sformatf("%s after manual is cleared, not COARSE", state_name(state)));

        // Search, calibrate and lock on the searched codes
        visited = 0;
        wait_lock(150.0, reached);
        lock_us = ($realtime - exit_time) / 1000.0;
        if (reached) begin
            check_landing();
            if (coarse != normal_coarse || fine != normal_fine || bias != normal_bias)
                fail($sformatf("codes %0d/%0d/%0d, not %0d/%0d/%0d", coarse, fine, bias,
                               normal_coarse, normal_fine, normal_bias));
            if ((visited & ((1 << COARSE) | (1 << FINE) | (1 << AMPCAL))) != ((1 << COARSE) | (1 << FINE) | (1 << AMPCAL)))
                fail($sformatf("states visited %b, not the searches", visited));
            read_status(locked, lol, cal_fail, search_fail);
            if (lol) fail("lol is set");
        end
        end_case($sformatf("codes %0d/%0d/%0d in manual mode, %s when manual is cleared, lock %s on %0d/%0d/%0d",
                           normal_coarse, manual_fine, normal_bias, state_name(restarted ? COARSE : state),
                           after(reached, lock_us, "later"), coarse, fine, bias));
    endtask

    task automatic enable_cycle();
        bit reached;
        real lock_us, enable_time;
        start_case("enable_cycle");
        wait_lock(150.0, reached);

        // Clear enable in lock, then set it again
        write_reg(CTRL_REG, 8'h04);
        repeat (3) @(posedge clk);
        if (state != IDLE || ldo_en || lock || cp_en || !hold) fail("enable cleared, but the loop is not shut down");
        #1000;
        write_reg(CTRL_REG, 8'h05);
        enable_time = $realtime;
        repeat (3) @(posedge clk);
        if (state != SOFTSTART || !ldo_en) fail("enable set, but the soft-start did not begin");
        wait_lock(150.0, reached);
        lock_us = ($realtime - enable_time) / 1000.0;
        if (reached) check_landing();
        end_case($sformatf("lock %0.1f us after enable", lock_us));
    endtask

    initial begin
        rst_n            = 1'b0;
        reg_addr         = STATUS_REG;
        reg_wdata        = '0;
        reg_we           = 1'b0;
        model.clk_enable = 0;

        reset_test();
        normal_lock();
        cal_unreachable();
        cal_every_code_past();
        search_edge("search_edge_top", 0.30, 0);
        search_edge("search_edge_bottom", -0.30, 15);
        divider_limit();
        lock_count_edge();
        slip(1);
        slip(0);
        frequency_step();
        reset_restart();
        manual_codes();
        cp_en_stuck_low();
        vctrl_at_rail();
        timeout_no_relock();
        enable_cycle();
        ampcal_abort();
        manual_exit();

        $display("UNKNOWN %0d", unknown_outputs);
        $display("DONE %0d %0d", cases_run, cases_failed);
        $finish(0);
    end

endmodule
