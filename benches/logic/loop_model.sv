// Behavioural loop around the controller
`timescale 1ns / 1ps

module loop_model (
    input  logic [3:0] coarse,
    input  logic [2:0] fine,
    input  logic [5:0] bias,
    input  logic       hold,
    input  logic       cp_en,
    input  logic       ldo_en,
    output logic       clk,
    output logic       cnt_clk,
    output logic       pe,
    output logic       amp_hi
);

    // Oscillator band table at fine code 4 and vctrl at vmid: band 0 at
    // 4.45 GHz, band 15 at 3.60 GHz, in units of band 0's capacitance
    localparam real F_TOP       = 4.45e9;
    localparam real COARSE_STEP = 0.0352;
    localparam real FINE_STEP   = 0.0099;
    localparam real VAR_GAIN    = 0.0743;
    localparam real VMID        = 0.9;

    // Pump and filter: Icp 200 uA, R 18.46 kOhm, C1 40 pF, one update a reference cycle
    localparam real REF_PERIOD  = 8.0;
    localparam real PROPORTIONAL = 200e-6 * 18.46e3;
    localparam real INTEGRAL     = 200e-6 * 8e-9 / 40e-12;

    // Knobs that the cases set
    real    table_shift   = 0.0;
    real    freq_step     = 0.0;
    real    divider_limit = 10e9;
    bit     pump_stuck    = 0;
    real    vctrl_forced  = -1.0;
    integer trip_code     = 37;
    integer drop_toggles  = 0;
    real    clk_delay     = 1.0;
    real    cnt_delay     = 4.0;
    integer jitter_ps     = 0;
    integer start_code    = 16;
    bit     clk_enable    = 1;

    // Loop state
    real    vc1           = VMID;
    real    vctrl         = VMID;
    real    pfd_error     = 0.0;
    real    slip_offset   = 0.0;
    real    last_fb_time  = 0.0;
    real    ldo_on_time   = 0.0;
    longint ref_count     = 0;
    longint fb_count      = 0;
    logic   ref_clk       = 1'b0;
    logic   fb            = 1'b0;
    logic   cnt_state     = 1'b0;
    bit     running       = 0;
    integer jitter        = 0;

    initial begin
        clk     = 1'b0;
        cnt_clk = 1'b0;
        pe      = 1'b0;
        amp_hi  = 1'b0;
    end

    function automatic real frequency();
        real varactor;
        real capacitance;
        varactor    = (vctrl < 0.35) ? 0.35 : (vctrl > 1.45) ? 1.45 : vctrl;
        capacitance = (1.0 + COARSE_STEP * coarse + FINE_STEP * (fine - 4.0)
                       - VAR_GAIN * (varactor - VMID)) * (1.0 + table_shift);
        return F_TOP / $sqrt(capacitance) + freq_step;
    endfunction

    // Find the band frequency at vmid, as the search sees it
    function automatic real band_frequency(input integer coarse_code, input integer fine_code);
        return F_TOP / $sqrt((1.0 + COARSE_STEP * coarse_code + FINE_STEP * (fine_code - 4.0))
                             * (1.0 + table_shift)) + freq_step;
    endfunction

    // Note when the regulator comes up
    always @(ldo_en) if (ldo_en) ldo_on_time = $realtime;

    // Run the reference, and clk as its half once enabled
    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

    always @(posedge ref_clk) if (clk_enable) clk <= #(clk_delay) !clk;

    // Start the oscillator 5 us after ldo_en, then make feedback edges at its
    // frequency over 32 and cnt_clk as their half
    initial begin
        forever begin
            running = ldo_en && ($realtime - ldo_on_time >= 5000.0) && bias >= start_code;
            if (running) begin
                #(16.0e9 / frequency()) fb = 1'b1;
                fb_count     = fb_count + 1;
                last_fb_time = $realtime;
                if (drop_toggles > 0) begin
                    drop_toggles = drop_toggles - 1;
                end else if (frequency() < divider_limit || fb_count % 2 == 0) begin
                    jitter    = $urandom % (2 * jitter_ps + 1);
                    jitter    = jitter - jitter_ps;
                    cnt_state = !cnt_state;
                    cnt_clk <= #(cnt_delay + jitter * 0.001) cnt_state;
                end
                #(16.0e9 / frequency()) fb = 1'b0;
            end else begin
                #2;
            end
        end
    end

    // Phase detector, pump and filter, once a reference cycle
    always @(posedge ref_clk) begin
        real fb_phase;
        ref_count = ref_count + 1;
        fb_phase  = fb_count + ($realtime - last_fb_time) * frequency() / 32.0e9;
        pfd_error = ref_count - fb_phase - slip_offset;
        while (pfd_error > 1.0) begin
            slip_offset = slip_offset + 1.0;
            pfd_error   = pfd_error - 1.0;
        end
        while (pfd_error < -1.0) begin
            slip_offset = slip_offset - 1.0;
            pfd_error   = pfd_error + 1.0;
        end

        if (hold) begin
            vc1   = VMID;
            vctrl = VMID;
        end else if (cp_en && !pump_stuck) begin
            vc1   = vc1 + INTEGRAL * pfd_error;
            vc1   = (vc1 < 0.1) ? 0.1 : (vc1 > 1.7) ? 1.7 : vc1;
            vctrl = vc1 + PROPORTIONAL * pfd_error;
        end else begin
            vctrl = vc1;
        end
        if (vctrl_forced >= 0.0) vctrl = vctrl_forced;

        pe <= #0.5 (pfd_error * REF_PERIOD > 0.2 || pfd_error * REF_PERIOD < -0.2);
    end

    // Peak detector: the drains reach the triode edge from trip_code up
    always @(bias or running) amp_hi <= #20 running && bias >= trip_code;

endmodule
