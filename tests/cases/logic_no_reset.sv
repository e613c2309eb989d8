// Strix logic, no register reset

module strix_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic q,
    output logic bs,
    output logic rst_int
);

    logic [1:0] release_sync;

    // neither register sees rst_n, so both outputs start unknown
    always_ff @(posedge clk)
        release_sync <= {release_sync[0], rst_n};

    assign rst_int = ~release_sync[1];

    always_ff @(negedge clk)
        bs <= q;

endmodule
