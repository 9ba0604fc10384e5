// ---------------------------------------------------------------------------
// tb_husla_bist.sv  one BIST run against the macro model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_husla_bist #(parameter real TCO_NS = 1.0);
    localparam real PERIOD = 20.0;      // 50 MHz
    localparam int  LIMIT  = 200;       // cycles to DONE at most
    localparam int  AFTER  = 4;         // cycles watched after DONE

    logic        clk = 1'b0;
    logic        rst_n;
    wire         cs, we, done, pass, fail;
    wire  [3:0]  a;
    wire  [15:0] d, q;
    wire         cs_m, we_m;
    wire  [3:0]  a_m;
    wire  [15:0] d_m;
    int          cycles, protocol, extra, unknown = 0;

    husla_bist bist (.clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .a(a), .d(d), .q(q),
                     .done(done), .pass(pass), .fail(fail));

    // The BIST outputs reach the model TCO_NS late. At 0 they move on the
    // very clock edge, as the zero-delay RTL does in a user's simulation.
    assign #(TCO_NS) cs_m = cs;
    assign #(TCO_NS) we_m = we;
    assign #(TCO_NS) a_m  = a;
    assign #(TCO_NS) d_m  = d;

    husla_macro macro (.CLK(clk), .CS(cs_m), .WE(we_m), .A(a_m), .D(d_m), .Q(q), .TRIM(3'd4));

    always #(PERIOD / 2) clk = ~clk;

    // Compares of an unknown Q. The BIST takes an unknown word as a match,
    // so the bench counts each one itself.
    always @(posedge clk)
        if (bist.check === 1'b1 && $isunknown(q))
            unknown++;

    // PASS and FAIL protocol
    task automatic check_flags(input logic done_seen);
        if (done !== 1'b1 && (done_seen || pass !== 1'b0 || fail !== 1'b0))
            protocol++;
        else if (done === 1'b1 && !(pass === ~fail && pass !== 1'bx))
            protocol++;
    endtask

    initial begin
        // Reset
        protocol = 0;
        rst_n    = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // Run to DONE
        for (cycles = 0; cycles < LIMIT && done !== 1'b1; cycles++) begin
            @(posedge clk);
            #(PERIOD / 4) check_flags(1'b0);
        end

        // Flags after DONE
        if (done === 1'b1) begin
            for (extra = 0; extra < AFTER; extra++) begin
                @(posedge clk);
                #(PERIOD / 4) check_flags(1'b1);
            end
            $display("BIST RESULT done=1 pass=%b fail=%b cycles=%0d protocol=%0d unknown=%0d",
                     pass, fail, cycles, protocol, unknown);
        end else begin
            $display("BIST TIMEOUT cycles=%0d protocol=%0d unknown=%0d", cycles, protocol, unknown);
        end
        $finish;
    end
endmodule
