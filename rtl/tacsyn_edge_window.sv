module tacsyn_edge_window #(
    parameter int WIDTH = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic slot_phase,
    output logic boundary,
    output logic [WIDTH-1:0] held
);

    logic stage, phase, last;
    logic [WIDTH-1:0] count;

    assign boundary = phase != last;

    // the edge that sees a boundary opens the new window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {last, phase, stage} <= '0;
            count <= '0;
            held <= '0;
        end else begin
            {last, phase, stage} <= {phase, stage, slot_phase};
            if (boundary) begin
                held <= count;
                count <= WIDTH'(1);
            end else if (!(&count)) begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
