// Strix logic, bitstream register without reset

module strix_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic bs,
    output logic rst_int
);

    logic [1:0] release_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_int = ~release_sync[1];

    // leave bs to follow q, so it stays unknown until the clock and q are known
    always_ff @(negedge clk)
        bs <= q;

endmodule
