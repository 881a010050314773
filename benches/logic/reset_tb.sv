`timescale 1ns / 1ps

module reset_tb;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic [15:1] D = '1;
    logic [3:0]  Q;
    int          unknowns = 0;
    int          checked = 0;

    pz_encoder dut (.CLK(CLK), .RST_N(RST_N), .D(D), .Q(Q));

    always #2 CLK = ~CLK;

    task automatic check;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (Q[bit_index] === 1'bx || Q[bit_index] === 1'bz)
                unknowns++;
        checked++;
    endtask

    initial begin
        // held in reset with D driven
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge CLK);
            check();
            D = ~D;
        end

        // released away from the rising edge
        RST_N = 1'b1;
        D = 15'h00ff;
        for (int cycle = 0; cycle < 6; cycle++) begin
            @(negedge CLK);
            check();
        end

        $display("reset test: %0d cycles checked", checked);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
