// Rawtick model bench: one wake from rest, 30 gated cycles, then a power-down

`timescale 1ns / 1fs

module model_bench #(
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
);

    logic en;
    logic rst_n;
    logic clk;
    logic ready;
    logic clk_raw;
    logic analog_en;
    logic gate_en;
    real  vreg;
    real  vctrl;
    real  supply_current_ua;
    realtime enable_time;
    realtime ready_time;
    realtime first_edge;

    rawtick_model #(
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
    ) macro (.*);

    // A wake that never reaches READY, or a clock that stops, ends the run without figures
    localparam real SETTLED_NS = 10.0 * FREQUENCY_SETTLE_NS > 3000.0 ? 10.0 * FREQUENCY_SETTLE_NS : 3000.0;

    initial begin
        #(50000.0 + SETTLED_NS);
        $display("model bench: no READY or no settled clock within %.1f us of the start", (50000.0 + SETTLED_NS) * 1e-3);
        $fatal(1);
    end

    initial begin
        en    = 1'b0;
        rst_n = 1'b1;
        #10 rst_n = 1'b0;
        #90 rst_n = 1'b1;

        // wake, as the transistor runs: EN at 0.3 us
        #200 en = 1'b1;
        enable_time = $realtime;
        @(posedge ready);
        ready_time = $realtime;

        // 30 gated periods once the frequency has settled, as in the freq bench
        #(SETTLED_NS);
        @(posedge clk);
        first_edge = $realtime;
        repeat (30) @(posedge clk);
        $display("model_frequency_mhz = %.6f", 30.0e3 / ($realtime - first_edge));
        $display("model_wake_us = %.6f", (ready_time - enable_time) * 1e-3);
        $display("model_active_current_ua = %.6f", supply_current_ua);

        // power-down
        en = 1'b0;
        @(negedge analog_en);
        #1000;
        $display("model_off_current_ua = %.6f", supply_current_ua);
        $finish;
    end

endmodule
