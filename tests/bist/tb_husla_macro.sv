// ---------------------------------------------------------------------------
// tb_husla_macro.sv  access timing and violation checks of the model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_husla_macro;
    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        cs = 1'b0, we = 1'b0;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'd0;
    wire  [15:0] q;
    int          checks = 0, misses = 0, seen;

    husla_macro macro (.CLK(clk), .CS(cs), .WE(we), .A(a), .D(d), .Q(q), .TRIM(3'd4));

    always #(PERIOD / 2) clk = ~clk;

    // Checks
    task automatic expect_true(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            misses++;
            $display("MODEL MISS at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // One clean access. It must start 1 ns after a rising edge, and it returns
    // 1 ns after its own access edge with CS and WE low.
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        cs = 1'b1;
        we = write;
        @(negedge clk) #1;
        a = address;
        d = data;
        @(posedge clk) #1;
        cs = 1'b0;
        we = 1'b0;
    endtask

    task automatic idle();
        @(posedge clk) #1;
    endtask

    task automatic expect_errors(input int added, input string what);
        expect_true(macro.errors == seen + added, what);
        seen = macro.errors;
    endtask

    initial begin
        seen = 0;
        @(posedge clk) #1;
        idle();

        // Clean writes and reads
        access(1'b1, 4'd3, 16'h1234);
        access(1'b1, 4'd5, 16'hBEEF);
        access(1'b0, 4'd3, 16'h0000);
        expect_true(q === 16'bx || q !== 16'h1234, "Q is not yet the word 1 ns after the read edge");
        #1.5 expect_true(q === 16'bx, "Q is X 2.5 ns after the read edge");
        #5.0 expect_true(q === 16'bx, "Q is still X 7.5 ns after the read edge");
        #1.0 expect_true(q === 16'h1234, "Q is the word 8.5 ns after the read edge");
        idle();
        expect_true(q === 16'h1234, "Q holds with CS low");
        access(1'b1, 4'd7, 16'h00FF);
        expect_true(q === 16'h1234, "Q holds through a write");
        expect_errors(0, "no error on clean accesses");

        // CS setup, 0.5 ns short
        #8.5;
        cs = 1'b1;
        we = 1'b1;
        #1.5;
        a = 4'd3;
        d = 16'h5A5A;
        @(posedge clk) #1;
        cs = 1'b0;
        we = 1'b0;
        expect_errors(1, "CS setup before the falling edge is reported");
        access(1'b0, 4'd3, 16'h0000);
        @(posedge clk) #1;
        expect_true(q === 16'bx, "a write with CS late leaves its word X");

        // CS moved in the low phase, after the falling edge's hold
        access(1'b1, 4'd3, 16'h1234);
        cs = 1'b1;
        we = 1'b0;
        @(negedge clk) #1;
        a = 4'd3;
        #2 cs = 1'b0;
        @(posedge clk) #1;
        expect_errors(0, "CS moving in the low phase is ignored");
        @(posedge clk) #1;
        expect_true(q === 16'h1234, "a read whose CS fell in the low phase still reads");

        // CS and WE moved on the access edge, as zero-delay RTL moves them
        cs = 1'b1;
        we = 1'b1;
        @(negedge clk) #1;
        a = 4'd10;
        d = 16'h3C3C;
        @(posedge clk);
        we = 1'b0;
        @(posedge clk);
        cs = 1'b0;
        #9 expect_errors(0, "CS and WE moving on the access edge is no error");
        expect_true(q === 16'h3C3C, "a read after a write, both moved on the edge, gives the word");
        @(posedge clk) #1;

        // CS hold after the falling edge, 0.1 ns
        access(1'b0, 4'd5, 16'h0000);
        @(posedge clk) #1;
        expect_true(q === 16'hBEEF, "a clean read gives the word");
        cs = 1'b1;
        we = 1'b0;
        @(negedge clk) #0.1;
        cs = 1'b0;
        #0.9 a = 4'd5;
        @(posedge clk) #1;
        expect_errors(1, "CS hold after the falling edge is reported");
        @(posedge clk) #1;
        expect_true(q === 16'bx, "a read whose CS fell at once gives X");

        // A setup in a read
        cs = 1'b1;
        we = 1'b0;
        @(negedge clk) #1;
        a = 4'd7;
        #8.5;
        a = 4'd5;
        #1.5 cs = 1'b0;
        @(posedge clk) #1;
        expect_errors(1, "A setup before the access edge is reported");
        expect_true(q === 16'bx, "a read with A late gives X");

        // D hold in a write
        access(1'b1, 4'd3, 16'h1234);
        cs = 1'b1;
        we = 1'b1;
        @(negedge clk) #1;
        a = 4'd6;
        d = 16'h0F0F;
        @(posedge clk) #1;
        d = 16'hF0F0;
        cs = 1'b0;
        we = 1'b0;
        #0.1 expect_errors(1, "D hold after the write edge is reported");
        access(1'b0, 4'd6, 16'h0000);
        access(1'b0, 4'd3, 16'h0000);
        expect_true(q === 16'bx, "a write with D short leaves its word X");
        @(posedge clk) #1;
        expect_true(q === 16'h1234, "another word is untouched by the D fault");

        // A hold in a write
        cs = 1'b1;
        we = 1'b1;
        @(negedge clk) #1;
        a = 4'd8;
        d = 16'h0001;
        @(posedge clk) #0.5;
        a = 4'd9;
        #0.5;
        cs = 1'b0;
        we = 1'b0;
        #0.1 expect_errors(1, "A hold after the write edge is reported");
        access(1'b0, 4'd3, 16'h0000);
        @(posedge clk) #1;
        expect_true(q === 16'bx, "a write with A short spoils the memory");

        // Summary
        $display("MODEL checks=%0d misses=%0d", checks, misses);
        $finish;
    end
endmodule
