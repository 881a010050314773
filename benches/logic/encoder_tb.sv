`timescale 1ns / 1ps

module encoder_tb;

    localparam int CLEAN = 16;
    localparam int BUBBLE = 16 * 15;
    localparam int RANDOM = 2000;
    localparam int VECTORS = CLEAN + BUBBLE + RANDOM;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic [15:1] D = '0;
    logic [3:0]  Q;

    logic [15:1] stimulus [VECTORS];
    int          expected [VECTORS];
    int          group [VECTORS];
    int          compared [3];
    int          differ [3];
    int          seed = 4711;
    int          index;

    pz_encoder dut (.CLK(CLK), .RST_N(RST_N), .D(D), .Q(Q));

    always #2 CLK = ~CLK;

    // reference for clean codes and single bubbles
    // a wrong bit two or more places from the edge is ignored, and a wrong bit
    // on either side of the edge moves the code by one toward that bit
    function automatic int bubble_code(input int level, input int flipped);
        if (flipped == level - 1 || flipped == level)
            return level - 1;
        if (flipped == level + 1 || flipped == level + 2)
            return level + 1;
        return level;
    endfunction

    // reference for any pattern
    // threshold j counts when two of D(j-1), D(j), D(j+1) are high, with D0 high and D16 low
    function automatic int vote_code(input logic [15:1] decisions);
        int code;
        int votes;
        int below;
        int above;
        code = 0;
        for (int j = 1; j <= 15; j++) begin
            below = (j == 1) ? 1 : int'(decisions[j - 1]);
            above = (j == 15) ? 0 : int'(decisions[j + 1]);
            votes = below + int'(decisions[j]) + above;
            if (votes >= 2)
                code++;
        end
        return code;
    endfunction

    function automatic logic [15:1] thermometer(input int level);
        logic [15:1] bits;
        for (int j = 1; j <= 15; j++)
            bits[j] = (j <= level);
        return bits;
    endfunction

    initial begin
        // vector sets
        index = 0;
        for (int level = 0; level <= 15; level++) begin
            stimulus[index] = thermometer(level);
            expected[index] = level;
            group[index] = 0;
            index++;
        end
        for (int level = 0; level <= 15; level++) begin
            for (int flipped = 1; flipped <= 15; flipped++) begin
                stimulus[index] = thermometer(level);
                stimulus[index][flipped] = ~stimulus[index][flipped];
                expected[index] = bubble_code(level, flipped);
                group[index] = 1;
                index++;
            end
        end
        for (int count = 0; count < RANDOM; count++) begin
            stimulus[index] = 15'($random(seed));
            expected[index] = vote_code(stimulus[index]);
            group[index] = 2;
            index++;
        end

        // reset
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;

        // stream one vector a cycle, Q follows D by two clocks
        for (int cycle = 0; cycle < VECTORS + 2; cycle++) begin
            @(negedge CLK);
            if (cycle >= 2) begin
                compared[group[cycle - 2]]++;
                if (Q !== 4'(expected[cycle - 2])) begin
                    differ[group[cycle - 2]]++;
                    if (differ[0] + differ[1] + differ[2] <= 10)
                        $display("differs: D %b gives Q %b, expected %0d",
                                 stimulus[cycle - 2], Q, expected[cycle - 2]);
                end
            end
            if (cycle < VECTORS)
                D = stimulus[cycle];
        end

        $display("clean codes: %0d compared, %0d differ", compared[0], differ[0]);
        $display("single bubbles: %0d compared, %0d differ", compared[1], differ[1]);
        $display("random patterns: %0d compared, %0d differ", compared[2], differ[2]);
        $display("logic.mismatches = %0d", differ[0] + differ[1] + differ[2]);
        $finish;
    end

endmodule
