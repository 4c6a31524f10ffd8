module tacsyn_edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic fb,
    input  logic rst_n,
    input  logic slot_phase,
    output logic [WIDTH:0] count,
    output logic done_toggle
);

    logic fb_n;
    logic rise_boundary;
    logic [WIDTH-1:0] rise_held, fall_held;
    logic [2:0] settle;

    assign fb_n = ~fb;

    // each edge synchronises the slot on its own, so the window ends fall
    // at half-period resolution
    tacsyn_edge_window #(.WIDTH(WIDTH)) rises (
        .clk(fb), .rst_n(rst_n), .slot_phase(slot_phase),
        .boundary(rise_boundary), .held(rise_held)
    );

    tacsyn_edge_window #(.WIDTH(WIDTH)) falls (
        .clk(fb_n), .rst_n(rst_n), .slot_phase(slot_phase),
        .boundary(), .held(fall_held)
    );

    // The falling side captures within one period of the rising side, so the
    // sum is taken three rising edges after the rising capture.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            settle <= '0;
            count <= '0;
            done_toggle <= 1'b0;
        end else begin
            settle <= {settle[1:0], rise_boundary};
            if (settle[2]) begin
                count <= rise_held + fall_held;
                done_toggle <= ~done_toggle;
            end
        end
    end

endmodule
