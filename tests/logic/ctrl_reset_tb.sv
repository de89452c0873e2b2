// ----------------------------------------------------------------------------
// ctrl_reset_tb.sv   power-up and input-change unknowns of ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module ctrl_reset_tb;

    localparam int COPIES   = 4;
    localparam int CHANGES  = 16;
    localparam int OUTPUTS  = 4;
    localparam int EXPECTED = COPIES * (CHANGES + 1) * OUTPUTS;

    // De Bruijn order of the four vectors, first in the top bits, so every
    // transition between two vectors occurs exactly once
    localparam logic [2*CHANGES-1:0] WALK = {2'd0, 2'd0, 2'd1, 2'd0, 2'd2, 2'd0, 2'd3, 2'd1,
                                             2'd1, 2'd2, 2'd1, 2'd3, 2'd2, 2'd2, 2'd3, 2'd3};

    int checks   = 0;
    int unknowns = 0;

    // ---- one copy for each input vector at power-up -------------------------
    logic [1:0] inputs [COPIES] = '{2'd0, 2'd1, 2'd2, 2'd3};
    wire  [3:0] outputs [COPIES];

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        ctrl dut (
            .en     (inputs[copy][1]),
            .mode   (inputs[copy][0]),
            .en_i   (outputs[copy][3]),
            .en_b   (outputs[copy][2]),
            .full   (outputs[copy][1]),
            .full_b (outputs[copy][0])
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
                    $display("ctrl_reset_tb: copy %0d, inputs %b, output bit %0d is %b %s",
                             copy, inputs[copy], bit_index, value, when);
                end
            end
    endtask

    initial begin
        inspect("after power-up");

        for (int change = 0; change < CHANGES; change++) begin
            for (int copy = 0; copy < COPIES; copy++)
                inputs[copy] = WALK[2 * (CHANGES - 1 - change) +: 2] + 2'(copy);
            inspect($sformatf("after change %0d", change + 1));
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
