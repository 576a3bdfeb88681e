// Power sequencer of the Rawtick macro, clocked by the raw ring clock.
// EN turns the analog on at once through analog_en, with no clock needed, and passes a
// two-flop synchroniser. Once the synchronised EN has been high for 64 CLK_RAW cycles,
// ready and gate_en rise together. When it falls they drop at once, and analog_en stays
// up for two more cycles so the clock gate can close in a low phase before the ring stops.

module rawtick_sequencer (
    input  logic en,
    input  logic rst_n,
    input  logic clk,
    output logic ready,
    output logic gate_en,
    output logic analog_en
);

    localparam logic [5:0] COUNT_DONE = 6'b100000;  // Gray code of 63

    logic [1:0] en_sync;
    logic [1:0] en_hold;
    logic [5:0] count;
    logic [5:0] count_binary;
    logic [5:0] count_plus_one;
    logic [5:0] count_next;
    logic       counted;

    // Synchroniser and shutdown delay
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= '0;
            en_hold <= '0;
        end else begin
            en_sync <= {en_sync[0], en};
            en_hold <= {en_hold[0], en_sync[1]};
        end
    end

    // Gray-code cycle counter
    // ready leaves the macro as a plain AND of flop outputs, so at most one of its inputs
    // may change on any edge. That is why the count is Gray coded, advances only while both
    // synchroniser stages and the first hold stage are high, and clears only while both
    // synchroniser stages are low, never on an edge that moves en_sync[1].
    assign count_binary   = count ^ (count >> 1) ^ (count >> 2) ^ (count >> 3) ^ (count >> 4) ^ (count >> 5);
    assign count_plus_one = count_binary + 6'd1;
    assign count_next     = count_plus_one ^ (count_plus_one >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (!en_sync[0] && !en_sync[1]) begin
            count <= '0;
        end else if (en_sync[0] && en_sync[1] && en_hold[0] && !counted) begin
            count <= count_next;
        end
    end

    assign counted   = count == COUNT_DONE;
    assign ready     = counted & en_sync[1];
    assign gate_en   = ready;
    assign analog_en = en | (|en_sync) | (|en_hold);

endmodule
