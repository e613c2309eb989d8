// Strix logic, reset released asynchronously

module strix_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic bs,
    output logic rst_int
);

    // follow rst_n directly, with no synchroniser
    assign rst_int = ~rst_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            bs <= 1'b0;
        else
            bs <= q;
    end

endmodule
