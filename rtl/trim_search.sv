// Sign-magnitude trim search

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample,
    input  logic [2:0] trial,
    input  logic       decision,
    output logic [4:0] trim_p,
    output logic [4:0] trim_n
);

    logic       side_p;
    logic [4:0] magnitude;
    logic [4:0] tested;

    // trials 1 to 5 test magnitude bits 4 to 0
    assign tested = 5'b10000 >> (trial - 3'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            side_p    <= 1'b0;
            magnitude <= 5'b00000;
        end else if (sample) begin
            if (trial == 3'd0) begin
                // the first trial at code zero gives the side
                side_p    <= decision;
                magnitude <= 5'b10000;
            end else if (decision == side_p) begin
                magnitude <= magnitude | (tested >> 1);
            end else begin
                // the bit overshot, so clear it
                magnitude <= (magnitude & ~tested) | (tested >> 1);
            end
        end
    end

    // put the magnitude on one side only
    assign trim_p = side_p ? magnitude : 5'b00000;
    assign trim_n = side_p ? 5'b00000 : magnitude;

endmodule
