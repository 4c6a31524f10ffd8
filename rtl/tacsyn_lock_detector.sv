module tacsyn_lock_detector #(
    parameter int COUNT_WIDTH = 11,
    parameter int SLOT_TARGET = 64,
    parameter int WINDOW_SLOTS = 4,
    parameter int WINDOW_TOLERANCE = 1,
    parameter int SLIP_LIMIT = 3,
    parameter int RELOCK_SLOTS = 16,
    parameter int RELOCK_TOLERANCE = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic arm,
    input  logic slot_valid,
    input  logic [COUNT_WIDTH-1:0] slot_count,
    output logic locked,
    output logic lost_event
);

    localparam int SUM_WIDTH = COUNT_WIDTH + $clog2(WINDOW_SLOTS) + 1;
    localparam int WINDOW_TARGET = SLOT_TARGET * WINDOW_SLOTS;

    typedef logic signed [SUM_WIDTH:0] error_t;

    localparam error_t TOLERANCE = error_t'(WINDOW_TOLERANCE);
    localparam error_t LIMIT = error_t'(SLIP_LIMIT);
    localparam error_t RELOCK_LIMIT = error_t'(RELOCK_TOLERANCE);

    logic [SUM_WIDTH-1:0] window_sum;
    logic [$clog2(WINDOW_SLOTS)-1:0] window_slots;
    logic window_good;
    error_t window_error;
    error_t slip, slip_next;
    logic [SUM_WIDTH-1:0] window_next;
    logic relocking;
    logic [$clog2(RELOCK_SLOTS)-1:0] relock_slots;

    assign window_next = window_sum + SUM_WIDTH'(slot_count);
    assign window_error = $signed({1'b0, window_next}) - (SUM_WIDTH + 1)'(WINDOW_TARGET);

    // running count of feedback edges less twice the reference cycles
    assign slip_next = slip + $signed((SUM_WIDTH + 1)'(slot_count)) - (SUM_WIDTH + 1)'(SLOT_TARGET);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_sum <= '0;
            window_slots <= '0;
            window_good <= 1'b0;
            slip <= '0;
            relocking <= 1'b0;
            relock_slots <= '0;
            locked <= 1'b0;
            lost_event <= 1'b0;
        end else begin
            lost_event <= 1'b0;
            if (!arm) begin
                window_sum <= '0;
                window_slots <= '0;
                window_good <= 1'b0;
                relocking <= 1'b0;
                locked <= 1'b0;

            // Two good windows pass a loop that slips a count every few
            // slots, so after a loss the running count itself must hold.
            end else if (slot_valid && relocking) begin
                if (slip_next > RELOCK_LIMIT || slip_next < -RELOCK_LIMIT) begin
                    slip <= '0;
                    relock_slots <= '0;
                end else if (relock_slots == $bits(relock_slots)'(RELOCK_SLOTS - 1)) begin
                    slip <= '0;
                    relocking <= 1'b0;
                    locked <= 1'b1;
                end else begin
                    slip <= slip_next;
                    relock_slots <= relock_slots + 1'b1;
                end
            end else if (slot_valid && !locked) begin
                if (window_slots == $bits(window_slots)'(WINDOW_SLOTS - 1)) begin
                    window_sum <= '0;
                    window_slots <= '0;
                    if (window_error >= -TOLERANCE && window_error <= TOLERANCE) begin
                        window_good <= 1'b1;
                        if (window_good) begin
                            locked <= 1'b1;
                            slip <= '0;
                        end
                    end else begin
                        window_good <= 1'b0;
                    end
                end else begin
                    window_sum <= window_next;
                    window_slots <= window_slots + 1'b1;
                end
            end else if (slot_valid) begin
                if (slip_next > LIMIT || slip_next < -LIMIT) begin
                    locked <= 1'b0;
                    lost_event <= 1'b1;
                    window_good <= 1'b0;
                    slip <= '0;
                    relocking <= 1'b1;
                    relock_slots <= '0;
                end else begin
                    slip <= slip_next;
                end
            end
        end
    end

endmodule
