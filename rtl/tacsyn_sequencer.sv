module tacsyn_sequencer #(
    parameter int COUNT_WIDTH = 11,
    parameter int SLOT_TARGET = 64,
    parameter int CTRIM = 990,
    parameter int REACH = 4,
    parameter int MIN_GAIN = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic manual_band,
    input  logic manual_trim,
    input  logic auto_recal,
    input  logic enable_toggle,
    input  logic slot_valid,
    input  logic [COUNT_WIDTH-1:0] slot_count,
    input  logic lost_event,
    output logic restart_toggle,
    output logic [3:0] band,
    output logic [5:0] trim,
    output logic hold_ctrl,
    output logic hold_c1,
    output logic force_up,
    output logic force_dn,
    output logic pfd_en,
    output logic arm,
    output logic cal_done,
    output logic cal_fail,
    output logic [7:0] gain
);

    localparam int SUM_WIDTH = COUNT_WIDTH + 5;
    localparam int ERROR_WIDTH = SUM_WIDTH + 2;
    localparam logic [4:0] SEARCH_SHORT = 5'd2;
    localparam logic [4:0] SEARCH_LONG = 5'd4;
    localparam logic [4:0] GAIN_SLOTS = 5'd16;
    localparam logic [4:0] CLOSE_SLOTS = 5'd4;

    typedef enum logic [3:0] {
        ENABLE, SEARCH, DECIDE, ZERO, GAIN_UP, GAIN_DOWN, TRIM, DIVIDE, APPLY, CLOSE, LOCK, FAIL
    } state_t;

    typedef logic signed [ERROR_WIDTH-1:0] error_t;

    localparam error_t REACH_LIMIT = error_t'(REACH);
    localparam error_t GAIN_LIMIT = error_t'(MIN_GAIN);

    state_t state;

    // measurement over whole slots, the first one after a change discarded
    logic skip;
    logic [4:0] slots_left;
    logic [4:0] slots_total;
    logic [SUM_WIDTH-1:0] sum, total;
    logic measured;
    error_t target, deviation, scaled;
    logic out_of_range;

    assign total = sum + SUM_WIDTH'(slot_count);
    assign measured = slot_valid && !skip && slots_left == 5'd1;
    assign target = ERROR_WIDTH'(slots_total) * ERROR_WIDTH'(SLOT_TARGET);
    assign deviation = $signed({2'b00, total}) - target;
    assign out_of_range = deviation > (target >>> 2) || deviation < -(target >>> 2);

    // deviation in counts of a 128-cycle window
    assign scaled = slots_total == SEARCH_SHORT ? deviation <<< 1 : deviation;

    // search state
    logic [3:0] code, trial;
    logic [1:0] step;
    logic kept_any, dropped_any;
    error_t fast_error, slow_error;
    logic [3:0] next_code;

    assign next_code = deviation > 0 ? trial : code;

    // gain test and trim
    logic [SUM_WIDTH-1:0] count_up;
    error_t delta;
    logic [ERROR_WIDTH+6:0] remainder;
    logic [2:0] divide_bit;
    logic [5:0] quotient;
    logic [ERROR_WIDTH+6:0] divisor;

    assign divisor = (ERROR_WIDTH + 7)'(delta) << divide_bit;

    task automatic start(input logic [4:0] slots);
        skip <= 1'b1;
        sum <= '0;
        slots_left <= slots;
        slots_total <= slots;
    endtask

    // enable step: holds on, band 8, trim 32
    task automatic enable_step();
        band <= 4'd8;
        trim <= 6'd32;
        hold_ctrl <= 1'b1;
        hold_c1 <= 1'b1;
        force_up <= 1'b0;
        force_dn <= 1'b0;
        pfd_en <= 1'b0;
        arm <= 1'b0;
        cal_done <= 1'b0;
        state <= ENABLE;
    endtask

    task automatic fail();
        hold_ctrl <= 1'b1;
        hold_c1 <= 1'b1;
        force_up <= 1'b0;
        force_dn <= 1'b0;
        pfd_en <= 1'b0;
        cal_fail <= 1'b1;
        state <= FAIL;
    endtask

    task automatic gain_test();
        hold_ctrl <= 1'b0;
        force_up <= 1'b1;
        start(GAIN_SLOTS);
        state <= GAIN_UP;
    endtask

    task automatic close_loop();
        hold_ctrl <= 1'b0;
        hold_c1 <= 1'b0;
        force_up <= 1'b0;
        force_dn <= 1'b0;
        pfd_en <= 1'b1;
        cal_done <= 1'b1;
        start(CLOSE_SLOTS);
        state <= CLOSE;
    endtask

    task automatic after_band();
        if (manual_trim) close_loop();
        else gain_test();
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_step();
            restart_toggle <= 1'b1;
            cal_fail <= 1'b0;
            gain <= '0;
            skip <= 1'b1;
            sum <= '0;
            slots_left <= '0;
            slots_total <= SEARCH_SHORT;
            code <= '0;
            trial <= 4'd8;
            step <= 2'd3;
            kept_any <= 1'b0;
            dropped_any <= 1'b0;
            fast_error <= '0;
            slow_error <= '0;
            count_up <= '0;
            delta <= '0;
            remainder <= '0;
            divide_bit <= '0;
            quotient <= '0;
        end else begin
            if (slot_valid) begin
                if (skip) begin
                    skip <= 1'b0;
                end else if (slots_left != '0) begin
                    sum <= total;
                    slots_left <= slots_left - 1'b1;
                end
            end

            case (state)
                ENABLE: begin
                    if (enable_toggle == restart_toggle) begin
                        if (manual_band) begin
                            after_band();
                        end else begin
                            code <= '0;
                            trial <= 4'd8;
                            band <= 4'd8;
                            step <= 2'd3;
                            kept_any <= 1'b0;
                            dropped_any <= 1'b0;
                            start(SEARCH_SHORT);
                            state <= SEARCH;
                        end
                    end
                end

                // binary search, a higher code lowers the frequency
                SEARCH: begin
                    if (measured) begin
                        if (out_of_range) begin
                            fail();
                        end else begin
                            if (deviation > 0) begin
                                fast_error <= scaled;
                                kept_any <= 1'b1;
                            end else begin
                                slow_error <= scaled;
                                dropped_any <= 1'b1;
                            end
                            code <= next_code;
                            if (step == 2'd0) begin
                                state <= DECIDE;
                            end else begin
                                trial <= next_code | (4'd1 << (step - 1'b1));
                                band <= next_code | (4'd1 << (step - 1'b1));
                                step <= step - 1'b1;
                                start(step > 2'd2 ? SEARCH_SHORT : SEARCH_LONG);
                            end
                        end
                    end
                end

                // the nearer of the two bracketing codes
                DECIDE: begin
                    if (!kept_any) begin
                        band <= 4'd0;
                        start(SEARCH_LONG);
                        state <= ZERO;
                    end else if (!dropped_any) begin
                        if (fast_error > REACH_LIMIT) begin
                            fail();
                        end else begin
                            band <= 4'd15;
                            after_band();
                        end
                    end else begin
                        band <= fast_error <= -slow_error ? code : code + 1'b1;
                        after_band();
                    end
                end

                // code 0 is never a trial, so it gets its own count
                ZERO: begin
                    if (measured) begin
                        if (out_of_range) begin
                            fail();
                        end else if (deviation > 0) begin
                            band <= scaled <= -slow_error ? 4'd0 : 4'd1;
                            after_band();
                        end else if (-scaled > REACH_LIMIT) begin
                            fail();
                        end else begin
                            after_band();
                        end
                    end
                end

                GAIN_UP: begin
                    if (measured) begin
                        if (out_of_range) begin
                            fail();
                        end else begin
                            count_up <= total;
                            force_up <= 1'b0;
                            force_dn <= 1'b1;
                            start(GAIN_SLOTS);
                            state <= GAIN_DOWN;
                        end
                    end
                end

                GAIN_DOWN: begin
                    if (measured) begin
                        force_dn <= 1'b0;
                        if (out_of_range) begin
                            fail();
                        end else begin
                            delta <= $signed({2'b00, count_up}) - $signed({2'b00, total});
                            state <= TRIM;
                        end
                    end
                end

                TRIM: begin
                    gain <= delta < 0 ? 8'd0 : delta > 255 ? 8'd255 : 8'(delta);
                    if (delta < GAIN_LIMIT) begin
                        fail();
                    end else begin
                        remainder <= (ERROR_WIDTH + 7)'(CTRIM) + (ERROR_WIDTH + 7)'(delta >>> 1);
                        quotient <= '0;
                        divide_bit <= 3'd6;
                        state <= DIVIDE;
                    end
                end

                // trim = round(CTRIM / delta) by restoring division; a
                // quotient over 63 fails, since a clamped trim leaves the
                // bandwidth low
                DIVIDE: begin
                    if (divide_bit == 3'd6) begin
                        if (remainder >= divisor) begin
                            fail();
                        end else begin
                            divide_bit <= 3'd5;
                        end
                    end else begin
                        if (remainder >= divisor) begin
                            remainder <= remainder - divisor;
                            quotient[divide_bit] <= 1'b1;
                        end
                        if (divide_bit == 3'd0) begin
                            state <= APPLY;
                        end else begin
                            divide_bit <= divide_bit - 1'b1;
                        end
                    end
                end

                APPLY: begin
                    trim <= quotient == '0 ? 6'd1 : quotient;
                    close_loop();
                end

                CLOSE: begin
                    if (measured) begin
                        arm <= 1'b1;
                        state <= LOCK;
                    end
                end

                LOCK: begin
                    if (lost_event && auto_recal) begin
                        restart_toggle <= ~restart_toggle;
                        enable_step();
                    end
                end

                FAIL: begin
                end

                default: fail();
            endcase
        end
    end

endmodule
