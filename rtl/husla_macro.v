// ---------------------------------------------------------------------------
// husla_macro.v  behavioural model of the macro's pins and timing
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module husla_macro (CLK, CS, WE, A, D, Q, TRIM);
    input         CLK;
    input         CS;
    input         WE;
    input  [3:0]  A;
    input  [15:0] D;
    output [15:0] Q;
    input  [2:0]  TRIM;                 // unused, matches the macro pins

    // T_D_HOLD and T_ACCESS are the figures of the Husla datasheet, section 3
    // (Timing). The other values are the project's budgets. CS and WE are
    // timed to the falling edge that samples them, A and D to the access edge.
    parameter real T_MODE_SETUP = 1.0;
    parameter real T_MODE_HOLD  = 0.3;
    parameter real T_A_SETUP    = 1.0;
    parameter real T_A_HOLD     = 1.0;
    parameter real T_D_SETUP    = 1.0;
    parameter real T_D_HOLD     = 2.0;
    parameter real T_Q_HOLD     = 2.0;
    parameter real T_ACCESS     = 8.0;

    reg  [15:0] memory [0:15];
    reg  [15:0] q_r;
    reg         cs_f, we_f;             // mode registers, no reset
    reg         clk_last;
    reg         pending;                // access in its hold windows
    reg         acc_we, bad_mode, bad_a, bad_d;
    reg  [3:0]  acc_a;
    reg  [15:0] acc_d;
    realtime    t_mode, t_a, t_d, t_fall, t_rise;
    integer     errors, i;
    event       access;

    assign Q = q_r;

    // Power-up state
    initial begin
        for (i = 0; i < 16; i = i + 1)
            memory[i] = 16'bx;
        q_r      = 16'bx;
        cs_f     = 1'bx;
        we_f     = 1'bx;
        clk_last = 1'bx;
        pending  = 1'b0;
        t_mode   = -1.0e9;
        t_a      = -1.0e9;
        t_d      = -1.0e9;
        t_fall   = -1.0e9;
        t_rise   = -1.0e9;
        errors   = 0;
    end

    // The bist bench counts the lines that hold "husla_macro ERROR", so the
    // message must keep those words.
    task violation(input [8*48-1:0] what);
        begin
            errors = errors + 1;
            $display("husla_macro ERROR at %0.3f ns: %0s", $realtime, what);
        end
    endtask

    // Pin changes and hold checks. A CS or WE change after the hold window
    // of the falling edge is ignored until the next falling edge.
    always @(CS or WE) begin
        t_mode = $realtime;
        if ($realtime - t_fall < T_MODE_HOLD) begin
            violation("CS or WE hold after the falling edge");
            cs_f = 1'bx;
            we_f = 1'bx;
        end
    end

    always @(A) begin
        t_a = $realtime;
        if (pending && $realtime - t_rise < T_A_HOLD) begin
            violation("A hold after the access edge");
            bad_a = 1'b1;
        end
    end

    always @(D) begin
        t_d = $realtime;
        if (pending && acc_we !== 1'b0 && $realtime - t_rise < T_D_HOLD) begin
            violation("D hold after the write edge");
            bad_d = 1'b1;
        end
    end

    // A change of CLK from or to X or Z is not taken as an edge, so an
    // unknown clock makes no access.
    always @(CLK) begin
        if (clk_last === 1'b1 && CLK === 1'b0) begin
            // Falling edge, mode sample
            if ($realtime - t_mode < T_MODE_SETUP) begin
                violation("CS or WE setup before the falling edge");
                cs_f = 1'bx;
                we_f = 1'bx;
            end else begin
                if ((^{CS, WE}) === 1'bx)
                    violation("CS or WE unknown at the falling edge");
                cs_f = CS;
                we_f = WE;
            end
            t_fall = $realtime;
        end else if (clk_last === 1'b0 && CLK === 1'b1) begin
            // Rising edge, access start
            t_rise = $realtime;
            // power-up: an unknown mode may still write D into word A
            if (cs_f !== 1'b0) begin
                acc_we   = we_f;
                acc_a    = A;
                acc_d    = D;
                bad_mode = (cs_f !== 1'b1) || (we_f !== 1'b0 && we_f !== 1'b1);
                bad_a    = 1'b0;
                bad_d    = 1'b0;
                if ($realtime - t_a < T_A_SETUP) begin
                    violation("A setup before the access edge");
                    bad_a = 1'b1;
                end else if ((^A) === 1'bx) begin
                    if (!bad_mode) violation("A unknown at the access edge");
                    bad_a = 1'b1;
                end
                if (we_f !== 1'b0 && $realtime - t_d < T_D_SETUP) begin
                    violation("D setup before the write edge");
                    bad_d = 1'b1;
                end
                if (we_f !== 1'b1)
                    q_r <= #(T_Q_HOLD) 16'bx;
                pending = 1'b1;
                -> access;
            end
        end
        clk_last = CLK;
    end

    // Access after the hold windows. A write with a bad address makes every
    // word X, since the word that it reached cannot be known.
    always @(access) begin
        #(T_D_HOLD);
        if (bad_a && acc_we !== 1'b0) begin
            for (i = 0; i < 16; i = i + 1)
                memory[i] = 16'bx;
        end else if (bad_mode || bad_a) begin
            if (acc_we !== 1'b0)
                memory[acc_a] = 16'bx;
        end else if (acc_we === 1'b1) begin
            memory[acc_a] = bad_d ? 16'bx : acc_d;
        end
        if (acc_we !== 1'b1)
            q_r <= #(T_ACCESS - T_D_HOLD) ((bad_mode || bad_a) ? 16'bx : memory[acc_a]);
        pending = 1'b0;
    end

endmodule
