// ----------------------------------------------------------------------------
// ctrl_tb.sv   self-checking testbench of the ctrl decode
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module ctrl_tb;

    localparam int VECTORS  = 4;
    localparam int LENGTH   = 3;
    localparam int OUTPUTS  = 4;
    localparam int EXPECTED = VECTORS ** LENGTH * LENGTH * OUTPUTS;

    logic en   = 1'b0;
    logic mode = 1'b0;
    wire  en_i, en_b, full, full_b;

    int checks   = 0;
    int failures = 0;

    ctrl dut (
        .en     (en),
        .mode   (mode),
        .en_i   (en_i),
        .en_b   (en_b),
        .full   (full),
        .full_b (full_b)
    );

    // ---- reference model ---------------------------------------------------
    // Truth table of the decode as {en_i, en_b, full, full_b}, by {en, mode}
    function automatic logic [3:0] expected(input logic [1:0] inputs);
        case (inputs)
            2'b00:   return 4'b0101;
            2'b01:   return 4'b0101;
            2'b10:   return 4'b1001;
            2'b11:   return 4'b1010;
            default: return 4'bxxxx;
        endcase
    endfunction

    // ---- one output against the model --------------------------------------
    task automatic compare(input string name, input logic actual, input logic wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            $display("ctrl_tb: en=%b mode=%b %s is %b, expected %b",
                     en, mode, name, actual, wanted);
        end
    endtask

    task automatic apply(input logic [1:0] inputs);
        logic [3:0] wanted;
        {en, mode} = inputs;
        #10;
        wanted = expected(inputs);
        compare("en_i",   en_i,   wanted[3]);
        compare("en_b",   en_b,   wanted[2]);
        compare("full",   full,   wanted[1]);
        compare("full_b", full_b, wanted[0]);
    endtask

    // ---- every sequence of three vectors -----------------------------------
    initial begin
        for (int series = 0; series < VECTORS ** LENGTH; series++)
            for (int step = LENGTH - 1; step >= 0; step--)
                apply(2'((series >> (2 * step)) & 3));

        // A bench that checked less than it should counts the shortfall as failures
        if (checks != EXPECTED) begin
            $display("ctrl_tb: %0d checks made, %0d expected", checks, EXPECTED);
            failures += (checks < EXPECTED) ? EXPECTED - checks : 1;
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "ctrl_tb: %0d failed checks", failures);
        $finish;
    end

endmodule

`default_nettype wire
