module tacsyn_watchdog #(
    parameter int LIMIT_CYCLES = 500
) (
    input  logic ref_in,
    input  logic rst_n,
    input  logic beat,
    output logic no_clock
);

    localparam int WIDTH = $clog2(LIMIT_CYCLES + 1);
    localparam logic [WIDTH-1:0] LIMIT = WIDTH'(LIMIT_CYCLES);

    logic beat_seen;
    logic beat_last;
    logic [WIDTH-1:0] quiet;

    tacsyn_sync beat_sync (.clk(ref_in), .rst_n(rst_n), .d(beat), .q(beat_seen));

    always_ff @(posedge ref_in or negedge rst_n) begin
        if (!rst_n) begin
            beat_last <= 1'b0;
            quiet <= '0;
            no_clock <= 1'b0;
        end else begin
            beat_last <= beat_seen;
            if (beat_seen != beat_last) begin
                quiet <= '0;
            end else if (quiet != LIMIT) begin
                quiet <= quiet + 1'b1;
            end
            no_clock <= quiet == LIMIT;
        end
    end

endmodule
