// ---------------------------------------------------------------------------
// husla_bist.sv  checkerboard and inverse self-test of the macro
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module husla_bist (
    input  logic        clk,    // the macro's own CLK
    input  logic        rst_n,
    output logic        cs,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,
    output logic        done,
    output logic        pass,
    output logic        fail
);

    // CS is held low for IDLE cycles after reset. The macro's mode registers
    // have no reset, and a falling edge must sample CS low before any access.
    localparam int          IDLE     = 2;
    localparam int          ACCESSES = 64;                        // four passes of 16 words
    localparam logic [6:0]  FIRST    = 7'(IDLE);
    localparam logic [6:0]  LAST     = 7'(IDLE + ACCESSES - 1);
    localparam logic [6:0]  FINAL    = 7'(IDLE + ACCESSES + 2);   // last compare made
    localparam logic [15:0] CHECKER  = 16'h5555;

    // Checkerboard word
    function automatic logic [15:0] pattern(input logic odd, input logic inverse);
        pattern = (odd ? ~CHECKER : CHECKER) ^ {16{inverse}};
    endfunction

    // Reset synchroniser
    logic [1:0] rst_sync;
    logic       rst_int_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_int_n = rst_sync[1];

    // Step counter, slot = 16 * pass + word
    logic [6:0] step;
    logic [5:0] slot;
    logic       issue;

    assign slot  = 6'(step - FIRST);
    assign issue = (step >= FIRST) && (step <= LAST);

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n)        step <= '0;
        else if (step != FINAL) step <= step + 7'd1;

    // CS and WE are set on the rising edge a cycle ahead of their access, so
    // that they are stable before the falling edge that samples them.
    logic       cs_r, we_r, inverse_r;
    logic [3:0] address_r;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            cs_r      <= 1'b0;
            we_r      <= 1'b0;
            address_r <= 4'd0;
            inverse_r <= 1'b0;
        end else begin
            cs_r      <= issue;
            we_r      <= issue && !slot[4];             // passes 0 and 2 write
            address_r <= issue ? slot[3:0] : 4'd0;
            inverse_r <= issue && slot[5];              // passes 2 and 3 inverse
        end

    // A and D are launched on the falling edge before the access edge. They
    // are then held half a cycle past it, which covers the 2 ns hold of D.
    logic [3:0]  a_f;
    logic [15:0] d_f;

    always_ff @(negedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            a_f <= 4'd0;
            d_f <= 16'd0;
        end else begin
            a_f <= address_r;
            d_f <= pattern(address_r[0], inverse_r);
        end

    // The read made at edge k is compared at rising edge k + 1, 20 ns later.
    // Q is valid 8 ns after the read edge and held until 2 ns after the next
    // read edge.
    logic check, check_odd, check_inverse, error;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            check         <= 1'b0;
            check_odd     <= 1'b0;
            check_inverse <= 1'b0;
            error         <= 1'b0;
        end else begin
            check         <= cs_r && !we_r;
            check_odd     <= address_r[0];
            check_inverse <= inverse_r;
            if (check && q != pattern(check_odd, check_inverse))
                error <= 1'b1;
        end

    // Verdict
    logic done_r, pass_r, fail_r;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            done_r <= 1'b0;
            pass_r <= 1'b0;
            fail_r <= 1'b0;
        end else if (step == FINAL && !done_r) begin
            done_r <= 1'b1;
            pass_r <= !error;
            fail_r <= error;
        end

    // Outputs
    assign cs   = cs_r;
    assign we   = we_r;
    assign a    = a_f;
    assign d    = d_f;
    assign done = done_r;
    assign pass = pass_r;
    assign fail = fail_r;

endmodule
