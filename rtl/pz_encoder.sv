module pz_encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:1] D,
    output logic [3:0]  Q
);

    logic [15:1] sampled;
    logic [15:1] corrected;
    logic [16:0] padded;
    logic [3:0]  code;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) sampled <= '0;
        else        sampled <= D;
    end

    // bubble correction
    // each bit is the majority of itself and its two neighbours, with a 1 below D1 and
    // a 0 above D15. a lone wrong bit two or more places from the edge is outvoted, and
    // a 1 0 1 0 at the edge gives the code between its two single-bubble readings.
    assign padded = {1'b0, sampled, 1'b1};

    always_comb begin
        for (int j = 1; j <= 15; j++)
            corrected[j] = (padded[j-1] & padded[j]) | (padded[j] & padded[j+1])
                         | (padded[j-1] & padded[j+1]);
    end

    // ones count
    always_comb begin
        code = '0;
        for (int j = 1; j <= 15; j++)
            code = code + {3'b000, corrected[j]};
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) Q <= '0;
        else        Q <= code;
    end

endmodule
