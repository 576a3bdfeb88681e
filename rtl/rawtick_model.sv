// Timed real-number model of the Rawtick analog part, and the macro it makes with the
// sequencer's RTL. The parameters are figures of block simulations at one corner; the
// model bench (benches/model/model.tcl) measures them and passes them in. The defaults
// are its tt figures, rounded, from the sign-off run (extracted core).

`timescale 1ns / 1fs

module rawtick_analog_model #(
    parameter real VREG_V              = 1.501,     // regulated rail, settled
    parameter real VCTRL_V             = 0.1713,    // ring control voltage, settled
    parameter real VREG_RISE_NS        = 1093.0,    // ANALOG_EN (ENL here) to VREG at 95 %
    parameter real TIMER_NS            = 1681.0,    // VREG at 95 % to the start timer's release
    parameter real VCTRL_SETTLE_NS     = 265.0,     // time constant of VCTRL after release
    parameter real FIRST_RISE_NS       = 2.0,       // release to a lone CLK_RAW pulse as RUN opens the shifter
    parameter real FIRST_FALL_NS       = 1021.0,    // release to the end of that pulse
    parameter real RING_START_NS       = 1036.0,    // release to the first edge of the running ring
    parameter real START_MHZ           = 34.98,     // frequency as the ring starts, from the settling fit
    parameter real FREQUENCY_SETTLE_NS = 462.0,     // time constant of the frequency after the start
    parameter real FREQUENCY_MHZ       = 25.479,    // CLK_RAW at VCTRL_V
    parameter real CLK_DELAY_NS        = 0.25,      // CLK_RAW to CLK through the gate
    parameter real ACTIVE_CURRENT_UA   = 63.1,      // AVDD plus DVDD while the analog runs
    parameter real OFF_CURRENT_UA      = 0.00073    // AVDD plus DVDD with the analog off
) (
    input  logic analog_en,
    input  logic gate_en,
    output logic clk_raw,
    output logic clk,
    output real  vreg,
    output real  vctrl,
    output real  supply_current_ua
);

    logic enl;
    logic gate_open;
    logic clk_gated;
    real  enl_rise;
    real  release_time;
    real  ring_start;

    // Shifter clamp and gate latches, both open only while CLK_RAW is low, so that
    // neither the power-down nor the gate cuts a CLK_RAW high pulse short
    always_latch begin
        if (!clk_raw) enl = analog_en;
    end

    always_latch begin
        if (!clk_raw) gate_open = gate_en;
    end

    assign clk_gated = clk_raw & gate_open;
    always @(clk_gated) clk <= #(CLK_DELAY_NS) clk_gated;

    assign supply_current_ua = enl ? ACTIVE_CURRENT_UA : OFF_CURRENT_UA;

    // Wake: VREG rises with one time constant, and the start timer holds VCTRL at VREG
    // and the shifter's CLK_RAW low. At release VCTRL falls to its value. The ring
    // starts RING_START_NS later, and its frequency then settles to its value.
    function automatic real vreg_at(real now);
        if (!enl) return 0.0;
        return VREG_V * (1.0 - $exp(-(now - enl_rise) * $ln(20.0) / VREG_RISE_NS));
    endfunction

    function automatic real vctrl_at(real now);
        if (!enl) return 0.0;
        if (now < release_time) return vreg_at(now);
        return VCTRL_V + (VREG_V - VCTRL_V) * $exp(-(now - release_time) / VCTRL_SETTLE_NS);
    endfunction

    function automatic real frequency_at(real now);
        if (!enl || now < ring_start) return 0.0;
        return FREQUENCY_MHZ + (START_MHZ - FREQUENCY_MHZ) * $exp(-(now - ring_start) / FREQUENCY_SETTLE_NS);
    endfunction

    // Each rise of ENL starts a wake, and each fall ends it, however short the low
    int falls = 0;
    always @(negedge enl) falls = falls + 1;

    always @(posedge enl) begin
        enl_rise     = $realtime;
        release_time = enl_rise + VREG_RISE_NS + TIMER_NS;
        ring_start   = release_time + RING_START_NS;
    end

    // Rails for the bench, sampled every 10 ns
    always begin
        vreg  = vreg_at($realtime);
        vctrl = vctrl_at($realtime);
        #10;
    end

    // Ring: its phase advances at the frequency of the moment, in steps of STEP_NS, and
    // each half cycle ends at the exact time the phase reaches it. The ring stops as ENL
    // falls, which the clamp latch lets happen only in a low phase.
    localparam real STEP_NS = 2.0;
    real phase;
    real cycles_per_ns;
    int  wake_falls;

    function automatic logic awake();
        return enl === 1'b1 && falls == wake_falls;
    endfunction

    initial begin
        clk_raw      = 1'b0;
        enl_rise     = 0.0;
        release_time = 0.0;
        ring_start   = 0.0;
        forever begin
            // #0 lets the wake's times be set first
            wait (enl === 1'b1);
            #0;
            wake_falls = falls;

            // lone pulse at release
            if (FIRST_RISE_NS < RING_START_NS) begin
                #(release_time + FIRST_RISE_NS - $realtime);
                if (awake()) begin
                    clk_raw = 1'b1;
                    #(FIRST_FALL_NS - FIRST_RISE_NS);
                    clk_raw = 1'b0;
                end
            end

            if (awake() && $realtime < ring_start) #(ring_start - $realtime);
            phase = 0.5;
            while (awake()) begin
                cycles_per_ns = frequency_at($realtime) * 1e-3;
                if (phase + cycles_per_ns * STEP_NS >= 0.5) begin
                    #((0.5 - phase) / cycles_per_ns);
                    if (awake()) clk_raw = ~clk_raw;
                    phase = 0.0;
                end else begin
                    #(STEP_NS);
                    phase = phase + cycles_per_ns * STEP_NS;
                end
            end
        end
    end

endmodule

// The macro: sequencer RTL around the analog model
module rawtick_model #(
    parameter real VREG_V              = 1.501,
    parameter real VCTRL_V             = 0.1713,
    parameter real VREG_RISE_NS        = 1093.0,
    parameter real TIMER_NS            = 1681.0,
    parameter real VCTRL_SETTLE_NS     = 265.0,
    parameter real FIRST_RISE_NS       = 2.0,
    parameter real FIRST_FALL_NS       = 1021.0,
    parameter real RING_START_NS       = 1036.0,
    parameter real START_MHZ           = 34.98,
    parameter real FREQUENCY_SETTLE_NS = 462.0,
    parameter real FREQUENCY_MHZ       = 25.479,
    parameter real CLK_DELAY_NS        = 0.25,
    parameter real ACTIVE_CURRENT_UA   = 63.1,
    parameter real OFF_CURRENT_UA      = 0.00073
) (
    input  logic en,
    input  logic rst_n,
    output logic clk,
    output logic ready,
    output logic clk_raw,
    output logic analog_en,
    output logic gate_en,
    output real  vreg,
    output real  vctrl,
    output real  supply_current_ua
);

    rawtick_sequencer sequencer (
        .en(en),
        .rst_n(rst_n),
        .clk(clk_raw),
        .ready(ready),
        .gate_en(gate_en),
        .analog_en(analog_en)
    );

    rawtick_analog_model #(
        .VREG_V(VREG_V),
        .VCTRL_V(VCTRL_V),
        .VREG_RISE_NS(VREG_RISE_NS),
        .TIMER_NS(TIMER_NS),
        .VCTRL_SETTLE_NS(VCTRL_SETTLE_NS),
        .FIRST_RISE_NS(FIRST_RISE_NS),
        .FIRST_FALL_NS(FIRST_FALL_NS),
        .RING_START_NS(RING_START_NS),
        .START_MHZ(START_MHZ),
        .FREQUENCY_SETTLE_NS(FREQUENCY_SETTLE_NS),
        .FREQUENCY_MHZ(FREQUENCY_MHZ),
        .CLK_DELAY_NS(CLK_DELAY_NS),
        .ACTIVE_CURRENT_UA(ACTIVE_CURRENT_UA),
        .OFF_CURRENT_UA(OFF_CURRENT_UA)
    ) analog (
        .analog_en(analog_en),
        .gate_en(gate_en),
        .clk_raw(clk_raw),
        .clk(clk),
        .vreg(vreg),
        .vctrl(vctrl),
        .supply_current_ua(supply_current_ua)
    );

endmodule
