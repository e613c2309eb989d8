// Strix logic, three-stage reset synchroniser

module strix_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic bs,
    output logic rst_int
);

    logic [2:0] release_sync;

    // release on the third rising edge, one too late
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 3'b000;
        else
            release_sync <= {release_sync[1:0], 1'b1};
    end

    assign rst_int = ~release_sync[2];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bs <= 1'b0;
        else
            bs <= q;
    end

endmodule
