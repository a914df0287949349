// Readout counter and window controller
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
    reg         finished;
    reg         sync1;
    reg         sync2;
    reg         closed;
    reg         ready;
    reg [W-1:0] count;

    assign word = count;
    assign done = ready | timeout;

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

    // Mark a window that ran its M periods, held until the next EN rise
    //
    // Finished rises on the edge that closes the gate and only then, so a
    // window cut short by EN never marks it. The CCO domain reads it a whole
    // CCO period after it has seen the gate fall, never near its edge.
    always @(posedge clk or posedge start)
        if (start)
            finished <= 1'b0;
        else if (en && periods == 1 + M)
            finished <= 1'b1;

    // Give up waiting for the CCO domain CAP periods after the gate closed
    //
    // This decides DONE only when three CCO periods exceed CAP clock
    // periods, far below the input range, and the word is final then unless
    // two do as well.
    always @(posedge clk or posedge start)
        if (start)
            timeout <= 1'b0;
        else if (en && periods == LAST - 1)
            timeout <= 1'b1;

    // Bring the gate into the CCO domain, count saturating at all ones, and raise DONE
    //
    // Closed rises on the last counted edge, when the synchronised gate
    // falls after a finished window, and ready follows it one CCO edge
    // later. A gate dropped by EN leaves closed low, so DONE stays low
    // however many edges the CCO gives after EN falls.
    always @(posedge cco or posedge start)
        if (start) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            closed <= 1'b0;
            ready <= 1'b0;
            count <= {W{1'b0}};
        end else begin
            sync1 <= gate;
            sync2 <= sync1;
            if (sync2 && !sync1 && finished)
                closed <= 1'b1;
            ready <= closed;
            if (sync2 && count != {W{1'b1}})
                count <= count + 1'b1;
        end
endmodule
