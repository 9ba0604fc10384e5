// ---------------------------------------------------------------------------
// tb_husla_bist_reset.sv  BIST outputs known during and after reset
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_husla_bist_reset;
    localparam real PERIOD = 20.0;
    localparam real TCO_NS = 1.0;       // BIST clock to output
    localparam int  LIMIT  = 200;

    logic        clk = 1'b0;
    logic        rst_n;
    wire         cs, we, done, pass, fail;
    wire  [3:0]  a;
    wire  [15:0] d, q;
    wire         cs_m, we_m;
    wire  [3:0]  a_m;
    wire  [15:0] d_m;
    int          unknown = 0, samples = 0, cycles;

    husla_bist bist (.clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .a(a), .d(d), .q(q),
                     .done(done), .pass(pass), .fail(fail));

    assign #(TCO_NS) cs_m = cs;
    assign #(TCO_NS) we_m = we;
    assign #(TCO_NS) a_m  = a;
    assign #(TCO_NS) d_m  = d;

    husla_macro macro (.CLK(clk), .CS(cs_m), .WE(we_m), .A(a_m), .D(d_m), .Q(q), .TRIM(3'd4));

    always #(PERIOD / 2) clk = ~clk;

    // X and Z count
    task automatic count(input logic bad, input string name);
        if (bad) begin
            unknown++;
            if (unknown <= 10)
                $display("RESET unknown %s at %0.3f ns", name, $realtime);
        end
    endtask

    // Output samples
    always @(clk) begin
        #(PERIOD / 4);
        samples++;
        count($isunknown(cs), "CS");
        count($isunknown(we), "WE");
        count($isunknown(a), "A");
        count($isunknown(d), "D");
        count($isunknown(done), "DONE");
        count($isunknown(pass), "PASS");
        count($isunknown(fail), "FAIL");
    end

    initial begin
        // First reset
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // Second reset, off the edges
        repeat (30) @(posedge clk);
        #(PERIOD / 3) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 3) rst_n = 1'b1;

        // Run to DONE
        for (cycles = 0; cycles < LIMIT && done !== 1'b1; cycles++)
            @(posedge clk);
        repeat (4) @(posedge clk);
        #(PERIOD / 2);

        $display("RESET unknown=%0d samples=%0d done=%b pass=%b", unknown, samples, done, pass);
        $finish;
    end
endmodule
