// Strix logic, one-stage reset synchroniser

module strix_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic bs,
    output logic rst_int
);

    logic release_sync;

    // release on the first rising edge, one too early
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 1'b0;
        else
            release_sync <= 1'b1;
    end

    assign rst_int = ~release_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bs <= 1'b0;
        else
            bs <= q;
    end

endmodule
