// Strix logic, synchroniser without reset

module strix_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic bs,
    output logic rst_int
);

    logic [1:0] release_sync;

    // shift rst_n in with no reset of its own, so rst_int is unknown until two edges pass
    always_ff @(posedge clk)
        release_sync <= {release_sync[0], rst_n};

    assign rst_int = ~release_sync[1];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bs <= 1'b0;
        else
            bs <= q;
    end

endmodule
