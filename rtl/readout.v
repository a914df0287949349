// Readout counter and window controller
//
// The gate is opened and closed by CLK_OUT and counted on CCO_OUT. It
// reaches the CCO domain through two flip-flops, and the counter is a plain
// enabled register on the free-running CCO_OUT, so no clock is ever gated
// and no runt edge can reach a flip-flop. Both ends of the window are
// delayed by the same two CCO edges, so the word is the count of CCO rising
// edges inside one window of exactly M clock periods: the real-valued count
// rounded down or up.
module readout #(
    parameter W = 8,
    parameter M = 1,
    parameter CAP = 4
) (
    input  wire         en,
    input  wire         clk,
    input  wire         cco,
    output wire [W-1:0] word,
    output wire         done
);
    localparam LAST = 2 + M + CAP;
    localparam P = $clog2(LAST + 1);

    reg         start;
    reg         seen;
    reg [P-1:0] periods;
    reg         gate;
    reg         timeout;
    reg         sync1;
    reg         sync2;
    reg         closed;
    reg         ack1;
    reg         ack2;
    reg [W-1:0] count;

    assign word = count;
    assign done = ack2 | timeout;

    // Raise start on EN rising, drop it once the clock has run
    //
    // Start clears the word and DONE at once. The ring cannot give its
    // first rising edge until well after EN has risen, so seen never
    // meets a rising EN.
    always @(posedge en or posedge seen)
        if (seen)
            start <= 1'b0;
        else
            start <= 1'b1;

    // Step the sequence on CLK_OUT while EN is high
    //
    // Edge 1 takes over from start, edge 2 opens the gate after one
    // blanked period and edge 2 + M closes it.
    always @(posedge clk or negedge en)
        if (!en) begin
            seen <= 1'b0;
            periods <= {P{1'b0}};
            gate <= 1'b0;
        end else begin
            seen <= 1'b1;
            if (periods != LAST)
                periods <= periods + 1'b1;
            gate <= (periods >= 1) && (periods < 1 + M);
        end

    // Give up waiting for the CCO domain CAP periods after the gate closed
    //
    // This only decides DONE when the CCO has stopped or runs at under
    // half the clock frequency, far below the input range.
    always @(posedge clk or posedge start)
        if (start)
            timeout <= 1'b0;
        else if (en && periods == LAST - 1)
            timeout <= 1'b1;

    // Bring the gate into the CCO domain and count, saturating at all ones
    //
    // Closed rises on the last counted edge, when the synchronised gate
    // falls.
    always @(posedge cco or posedge start)
        if (start) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            closed <= 1'b0;
            count <= {W{1'b0}};
        end else begin
            sync1 <= gate;
            sync2 <= sync1;
            if (sync2 && !sync1)
                closed <= 1'b1;
            if (sync2 && count != {W{1'b1}})
                count <= count + 1'b1;
        end

    // Bring closed back into the clock domain as DONE, held through EN low
    //
    // The pair holds still while EN is low, so a window cut short by EN
    // never raises DONE, even if the clock gives one more edge.
    always @(posedge clk or posedge start)
        if (start) begin
            ack1 <= 1'b0;
            ack2 <= 1'b0;
        end else if (en) begin
            ack1 <= closed;
            ack2 <= ack1;
        end
endmodule
