// ----------------------------------------------------------------------------
// ctrl_reset_tb.sv   power-up and input-change unknowns of ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module ctrl_reset_tb;

    localparam int COPIES   = 128;
    localparam int CHANGES  = COPIES - 1;
    localparam int OUTPUTS  = 9;
    localparam int REPORTED = 20;
    localparam int EXPECTED = COPIES * (CHANGES + 1) * OUTPUTS;

    int checks   = 0;
    int unknowns = 0;

    // ---- one copy for each input word {en, mode, trim} at power-up ----------
    logic [6:0] inputs  [COPIES];
    wire  [8:0] outputs [COPIES];

    initial
        for (int copy = 0; copy < COPIES; copy++)
            inputs[copy] = 7'(copy);

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        ctrl dut (
            .en     (inputs[copy][6]),
            .mode   (inputs[copy][5]),
            .trim   (inputs[copy][4:0]),
            .en_i   (outputs[copy][8]),
            .en_b   (outputs[copy][7]),
            .full   (outputs[copy][6]),
            .full_b (outputs[copy][5]),
            .t      (outputs[copy][4:0])
        );
    end

    // ---- unknown outputs after the inputs settle ------------------------------
    task automatic inspect(input string when);
        #10;
        for (int copy = 0; copy < COPIES; copy++)
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
                logic value;
                value = outputs[copy][bit_index];
                checks++;
                // Icarus 13 takes $isunknown of a variable-indexed bit of this array as true
                // for any value, so the bit is compared with both levels instead
                if (value !== 1'b0 && value !== 1'b1) begin
                    unknowns++;
                    if (unknowns <= REPORTED)
                        $display("ctrl_reset_tb: copy %0d, inputs %b, output bit %0d is %b %s",
                                 copy, inputs[copy], bit_index, value, when);
                end
            end
    endtask

    // ---- offsets of the walk ----------------------------------------------------
    // The offsets 0, 1, -1, 2, -2 ... 64 visit every word once, and their 127
    // steps are the 127 nonzero differences modulo 128. With each copy started
    // at its own word, every change between two words occurs exactly once.
    function automatic logic [6:0] offset(input int position);
        return (position % 2 == 1) ? 7'((position + 1) / 2) : 7'(COPIES - position / 2);
    endfunction

    initial begin
        inspect("after power-up");

        for (int change = 1; change <= CHANGES; change++) begin
            for (int copy = 0; copy < COPIES; copy++)
                inputs[copy] = 7'(copy) + offset(change);
            inspect($sformatf("after change %0d", change));
        end

        // Fewer checks than planned count as unknowns
        if (checks != EXPECTED) begin
            $display("ctrl_reset_tb: %0d checks made, %0d expected", checks, EXPECTED);
            unknowns += (checks < EXPECTED) ? EXPECTED - checks : 1;
        end

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        if (unknowns != 0)
            $fatal(1, "ctrl_reset_tb: %0d unknown outputs", unknowns);
        $finish;
    end

endmodule

`default_nettype wire
