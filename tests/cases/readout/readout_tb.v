// Readout testbench
`timescale 1ps / 1ps

module readout_tb;
    reg          en;
    reg          clk = 1'b0;
    reg          cco = 1'b0;
    wire [`W-1:0] word;
    wire         done;

    longint clock_first, clock_period, cco_first, cco_period, cco_last;
    longint en_rise, en_fall, en_again, stop;
    longint changed = 0;
    integer index;

`ifdef GATES
    readout dut (.en(en), .clk(clk), .cco(cco), .word(word), .done(done));
`else
    readout #(.W(`W), .M(`M)) dut (.en(en), .clk(clk), .cco(cco), .word(word), .done(done));
`endif

    // Read one time in ps, failing the run when it is missing
    task automatic need(input string name, output longint value);
        if (!$value$plusargs({name, "=%d"}, value)) begin
            $display("error: no +%0s", name);
            $fatal(1);
        end
    endtask

    task automatic show(input string kind, input longint moment);
        $display("%0s %0d %0d %b %0d %b", kind, index, moment, en, word, done);
    endtask

    initial begin
        need("clock_first", clock_first);
        need("clock_period", clock_period);
        need("cco_first", cco_first);
        need("cco_period", cco_period);
        need("cco_last", cco_last);
        need("en_rise", en_rise);
        need("en_fall", en_fall);
        need("en_again", en_again);
        need("stop", stop);
        index = 0;

        // Drive EN from unknown to low at 1 ps, since the RTL's sequencer
        // clears on EN's falling edge where the cells clear on its low level
        en = 1'bx;
        #1 en = 0;
    end

    // Drive EN: rise, an optional fall and an optional second rise
    initial begin
        #2;
        #(en_rise - $time) en = 1;
        if (en_fall > 0) begin
            #(en_fall - $time) en = 0;
            if (en_again > 0) begin
                #(en_again - $time) en = 1;
            end
        end
    end

    // Run the clock from its first rising edge
    initial begin
        longint edge_time;
        #2;
        edge_time = clock_first;
        forever begin
            #(edge_time - $time) clk = 1;
            #(edge_time + clock_period / 2 - $time) clk = 0;
            edge_time = edge_time + clock_period;
        end
    end

    // Run the CCO from its first rising edge to its last, if it has one
    initial begin
        longint edge_time;
        #2;
        edge_time = cco_first;
        while (cco_last == 0 || edge_time <= cco_last) begin
            #(edge_time - $time) cco = 1;
            #(edge_time + cco_period / 2 - $time) cco = 0;
            edge_time = edge_time + cco_period;
        end
    end

    // Print the word and DONE at every clock edge, numbering the rising edges from the last EN rise
    //
    // The values are those just before the edge, so the RTL and the unit-delay
    // cells print the same lines as long as no CCO edge falls within a few ns
    // before a clock edge.
    always @(posedge clk) begin
        index = index + 1;
        show("rise", $time);
    end

    always @(negedge clk) show("fall", $time);

    // Print them 20 ns after EN rises, before any clock edge
    always @(posedge en) begin
        index = 0;
        #20000 show("clear", $time);
    end

    // Print DONE's rise at its own time, and the time the word last changed before it
    always @(word) changed = $time;

    always @(posedge done) begin
        show("done", $time);
        show("changed", changed);
    end

    initial begin
        #2;
        #(stop - $time) show("end", $time);
        $finish(0);
    end
endmodule
