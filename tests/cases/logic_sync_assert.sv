// Strix logic, reset asserted synchronously

module strix_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic bs,
    output logic rst_int
);

    logic [1:0] release_sync;

    // assert only on a rising edge, so short pulses are lost
    always_ff @(posedge clk) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_int = ~release_sync[1];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bs <= 1'b0;
        else
            bs <= q;
    end

endmodule
