// ----------------------------------------------------------------------------
// ctrl_tb.sv   self-checking testbench of the ctrl decode
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module ctrl_tb;

    localparam int MODES    = 4;
    localparam int CODES    = 32;
    localparam int WORDS    = MODES * CODES;
    localparam int LENGTH   = 3;
    localparam int OUTPUTS  = 9;
    localparam int CHECKS   = OUTPUTS + 1;
    localparam int REPORTED = 20;

    // ---- planned checks ------------------------------------------------------
    localparam int SEQUENCE_VECTORS = CODES * MODES ** LENGTH * LENGTH;
    localparam int WALK_VECTORS     = WORDS * WORDS;
    localparam int EXPECTED         = (SEQUENCE_VECTORS + WALK_VECTORS) * CHECKS;

    logic       en   = 1'b0;
    logic       mode = 1'b0;
    logic [4:0] trim = 5'd0;
    wire        en_i, en_b, full, full_b;
    wire  [4:0] t;

    int checks   = 0;
    int failures = 0;

    ctrl dut (
        .en     (en),
        .mode   (mode),
        .trim   (trim),
        .en_i   (en_i),
        .en_b   (en_b),
        .full   (full),
        .full_b (full_b),
        .t      (t)
    );

    // ---- reference model ---------------------------------------------------
    // Truth table of the decode as {en_i, en_b, full, full_b}, by {en, mode}
    function automatic logic [3:0] expected_mode(input logic [1:0] inputs);
        case (inputs)
            2'b00:   return 4'b0101;
            2'b01:   return 4'b0101;
            2'b10:   return 4'b1001;
            2'b11:   return 4'b1010;
            default: return 4'bxxxx;
        endcase
    endfunction

    // Trim units switched in, 15 - k for the signed code k of -16 to +15
    function automatic int trim_units(input logic [4:0] code);
        int k;
        k = (code >= 16) ? int'(code) - 32 : int'(code);
        return 15 - k;
    endfunction

    // ---- one output against the model --------------------------------------
    task automatic fail_check(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("ctrl_tb: en=%b mode=%b trim=%b %s", en, mode, trim, message);
        if (failures == REPORTED)
            $display("ctrl_tb: further failures are counted but not listed");
    endtask

    task automatic compare(input string name, input logic actual, input logic wanted);
        checks++;
        if (actual !== wanted)
            fail_check($sformatf("%s is %b, expected %b", name, actual, wanted));
    endtask

    // The switched-in weight of the groups, group i holding 2^i units
    task automatic compare_weight();
        int weight;
        int units;
        weight = 0;
        units  = trim_units(trim);
        checks++;
        for (int group = 0; group < 5; group++)
            weight += (t[group] === 1'b1) ? 2 ** group : 0;
        if ($isunknown(t))
            fail_check($sformatf("t = %b switches an unknown number of units in", t));
        else if (weight != units)
            fail_check($sformatf("t = %b switches %0d units in, expected %0d",
                                 t, weight, units));
    endtask

    // ---- one input word {en, mode, trim} -----------------------------------
    task automatic apply(input logic [6:0] word);
        logic [3:0] wanted;
        int         units;
        {en, mode, trim} = word;
        #10;
        wanted = expected_mode({en, mode});
        units  = trim_units(trim);
        compare("en_i",   en_i,   wanted[3]);
        compare("en_b",   en_b,   wanted[2]);
        compare("full",   full,   wanted[1]);
        compare("full_b", full_b, wanted[0]);
        for (int group = 4; group >= 0; group--)
            compare($sformatf("t[%0d]", group), t[group], (units >> group) & 1);
        compare_weight();
    endtask

    // ---- walk through the input words ---------------------------------------
    // The offsets 0, 1, -1, 2, -2 ... 64 visit every word once, and their 127
    // steps are the 127 nonzero differences modulo 128. Started from each word
    // in turn, the walk makes every change between two words exactly once.
    function automatic logic [6:0] offset(input int position);
        return (position % 2 == 1) ? 7'((position + 1) / 2) : 7'(WORDS - position / 2);
    endfunction

    initial begin
        // every sequence of three (en, mode) vectors at each trim code
        for (int code = 0; code < CODES; code++)
            for (int series = 0; series < MODES ** LENGTH; series++)
                for (int step = LENGTH - 1; step >= 0; step--)
                    apply({2'((series >> (2 * step)) & 3), 5'(code)});

        // every change between two input words
        for (int start = 0; start < WORDS; start++)
            for (int position = 0; position < WORDS; position++)
                apply(7'(start) + offset(position));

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
