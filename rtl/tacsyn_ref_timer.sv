module tacsyn_ref_timer #(
    parameter int SLOT_CYCLES = 32,
    parameter int ENABLE_CYCLES = 104
) (
    input  logic ref_in,
    input  logic rst_n,
    input  logic restart_toggle,
    output logic enable_toggle,
    output logic slot_phase
);

    localparam int ENABLE_WIDTH = $clog2(ENABLE_CYCLES);
    localparam int SLOT_WIDTH = $clog2(SLOT_CYCLES);
    localparam logic [ENABLE_WIDTH-1:0] ENABLE_LAST = ENABLE_WIDTH'(ENABLE_CYCLES - 1);
    localparam logic [SLOT_WIDTH-1:0] SLOT_LAST = SLOT_WIDTH'(SLOT_CYCLES - 1);

    logic restart;
    logic [ENABLE_WIDTH-1:0] enable_count;
    logic [SLOT_WIDTH-1:0] slot_count;

    tacsyn_sync restart_sync (.clk(ref_in), .rst_n(rst_n), .d(restart_toggle), .q(restart));

    // enable step, counted from each restart request
    always_ff @(posedge ref_in or negedge rst_n) begin
        if (!rst_n) begin
            enable_count <= '0;
            enable_toggle <= 1'b0;
        end else if (restart != enable_toggle) begin
            if (enable_count == ENABLE_LAST) begin
                enable_count <= '0;
                enable_toggle <= restart;
            end else begin
                enable_count <= enable_count + 1'b1;
            end
        end
    end

    // counting slots, back to back
    always_ff @(posedge ref_in or negedge rst_n) begin
        if (!rst_n) begin
            slot_count <= '0;
            slot_phase <= 1'b0;
        end else if (slot_count == SLOT_LAST) begin
            slot_count <= '0;
            slot_phase <= ~slot_phase;
        end else begin
            slot_count <= slot_count + 1'b1;
        end
    end

endmodule
