// Reset synchroniser

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic [1:0] stages;

    // assert at once, release on the second rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stages <= 2'b00;
        else        stages <= {stages[0], 1'b1};
    end

    assign rst_sync_n = stages[1];

endmodule
