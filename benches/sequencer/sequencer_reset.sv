// Reset test of the sequencer alone: no output may stay unknown once RST_N has pulsed

`timescale 1ns / 1ps

module sequencer_reset;

    localparam real HALF_PERIOD_NS = 20.0;
    localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;

    // Six copies start from unknown flops: EN low or high, against a clock that is
    // idle low, idle high or running
    localparam int UNITS = 6;
    localparam logic [UNITS-1:0] UNIT_EN = 6'b101010;

    logic             running = 1'b0;
    logic             rst_n = 1'b1;
    logic [UNITS-1:0] en = UNIT_EN;
    logic [UNITS-1:0] clk;
    wire  [UNITS-1:0] ready;
    wire  [UNITS-1:0] gate_en;
    wire  [UNITS-1:0] analog_en;

    assign clk = {running, running, 1'b1, 1'b1, 1'b0, 1'b0};

    always #(HALF_PERIOD_NS) running = ~running;

    for (genvar i = 0; i < UNITS; i++) begin : unit
        rawtick_sequencer sequencer (
            .en(en[i]),
            .rst_n(rst_n),
            .clk(clk[i]),
            .ready(ready[i]),
            .gate_en(gate_en[i]),
            .analog_en(analog_en[i])
        );
    end

    int unknown_outputs = 0;

    function string clock_name(input int i);
        if (i >= 4) return "running";
        if (i >= 2) return "idle high";
        return "idle low";
    endfunction

    function string output_name(input int b);
        if (b == 2) return "READY";
        if (b == 1) return "GATE_EN";
        return "ANALOG_EN";
    endfunction

    task sample(input string when);
        logic [2:0] outputs;
        for (int i = 0; i < UNITS; i++) begin
            outputs = {ready[i], gate_en[i], analog_en[i]};
            for (int b = 0; b < 3; b++) begin
                if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
                    unknown_outputs++;
                    $display("unknown: unit %0d (EN %b, clock %s), %s is %b %s, at %t",
                             i, en[i], clock_name(i), output_name(b), outputs[b], when, $realtime);
                end
            end
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 12);

        // Reset pulse away from the running clock's edges, held across three of them
        #(2.5 * PERIOD_NS + 7.0);
        rst_n = 1'b0;
        #(1.0);
        sample("during reset");
        #(3.0 * PERIOD_NS);
        sample("at the end of reset");
        rst_n = 1'b1;

        // After release: at once, over the synchroniser, through the count and past READY
        #(1.0);
        sample("just after reset");
        #(PERIOD_NS);
        sample("one cycle after reset");
        #(3.0 * PERIOD_NS);
        sample("four cycles after reset");
        #(30.0 * PERIOD_NS);
        sample("34 cycles after reset");
        #(40.0 * PERIOD_NS);
        sample("74 cycles after reset");
        #(100.0 * PERIOD_NS);
        sample("174 cycles after reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
