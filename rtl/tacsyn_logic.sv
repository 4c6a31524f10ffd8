module tacsyn_logic #(
    parameter int CTRIM = 990
) (
    input  logic ref_in,
    input  logic fb,
    input  logic clk_logic,
    input  logic presetn,
    input  logic psel,
    input  logic penable,
    input  logic pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic pready,
    output logic pslverr,
    output logic en,
    output logic pfd_en,
    output logic hold_ctrl,
    output logic hold_c1,
    output logic force_up,
    output logic force_dn,
    output logic [3:0] band,
    output logic [5:0] trim,
    output logic locked,
    output logic cal_done,
    output logic cal_fail,
    output logic no_clock,
    output logic lost
);

    localparam int COUNT_WIDTH = 11;

    logic rst_apb_n, rst_ref_n, rst_fb_n, rst_logic_n;
    logic auto_recal, manual_band, manual_trim;
    logic [3:0] band_set, band_cal, band_seen;
    logic [5:0] trim_set, trim_cal, trim_seen;
    logic [7:0] gain_cal, gain_seen;
    logic [3:0] band_published;
    logic [5:0] trim_published;
    logic [7:0] gain_published;

    // reset asserted at once, released on each domain's own clock
    tacsyn_reset_sync apb_reset (.clk(ref_in), .arst_n(presetn), .rst_n(rst_apb_n));
    tacsyn_reset_sync ref_reset (.clk(ref_in), .arst_n(presetn && en), .rst_n(rst_ref_n));
    tacsyn_reset_sync fb_reset (.clk(fb), .arst_n(presetn && en), .rst_n(rst_fb_n));
    tacsyn_reset_sync logic_reset (.clk(clk_logic), .arst_n(presetn && en), .rst_n(rst_logic_n));

    // reference domain
    logic restart_toggle, enable_toggle, slot_phase, beat;
    logic locked_cal, cal_done_cal, cal_fail_cal, lost_toggle;
    logic locked_seen, cal_done_seen, cal_fail_seen, lost_seen, lost_last;
    logic publish_toggle, publish_seen, publish_last;
    logic watchdog_fired;

    tacsyn_ref_timer timer (
        .ref_in(ref_in), .rst_n(rst_ref_n), .restart_toggle(restart_toggle),
        .enable_toggle(enable_toggle), .slot_phase(slot_phase)
    );

    tacsyn_watchdog watchdog (.ref_in(ref_in), .rst_n(rst_ref_n), .beat(beat), .no_clock(watchdog_fired));

    tacsyn_sync locked_sync (.clk(ref_in), .rst_n(rst_ref_n), .d(locked_cal), .q(locked_seen));
    tacsyn_sync done_sync (.clk(ref_in), .rst_n(rst_ref_n), .d(cal_done_cal), .q(cal_done_seen));
    tacsyn_sync fail_sync (.clk(ref_in), .rst_n(rst_ref_n), .d(cal_fail_cal), .q(cal_fail_seen));
    tacsyn_sync lost_sync (.clk(ref_in), .rst_n(rst_ref_n), .d(lost_toggle), .q(lost_seen));
    tacsyn_sync publish_sync (.clk(ref_in), .rst_n(rst_ref_n), .d(publish_toggle), .q(publish_seen));

    // codes cross as held values behind the publish toggle
    always_ff @(posedge ref_in or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lost_last <= 1'b0;
            publish_last <= 1'b0;
            band_seen <= 4'd8;
            trim_seen <= 6'd32;
            gain_seen <= '0;
        end else begin
            lost_last <= lost_seen;
            publish_last <= publish_seen;
            if (publish_seen != publish_last) begin
                band_seen <= band_published;
                trim_seen <= trim_published;
                gain_seen <= gain_published;
            end
        end
    end

    assign locked = locked_seen;
    assign cal_done = cal_done_seen;
    assign cal_fail = cal_fail_seen || watchdog_fired;
    assign no_clock = watchdog_fired;

    tacsyn_regs regs (
        .pclk(ref_in), .rst_n(rst_apb_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .band_now(manual_band ? band_set : band_seen),
        .trim_now(manual_trim ? trim_set : trim_seen),
        .gain(gain_seen),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .no_clock(no_clock),
        .lost_event(lost_seen != lost_last),
        .en(en), .auto_recal(auto_recal), .manual_band(manual_band), .manual_trim(manual_trim),
        .band_set(band_set), .trim_set(trim_set), .lost(lost)
    );

    // feedback domain
    logic [COUNT_WIDTH-1:0] slot_count;
    logic slot_toggle;

    tacsyn_edge_counter #(.WIDTH(COUNT_WIDTH - 1)) counter (
        .fb(fb), .rst_n(rst_fb_n), .slot_phase(slot_phase),
        .count(slot_count), .done_toggle(slot_toggle)
    );

    // logic clock domain
    logic slot_seen, slot_last, slot_valid;
    logic auto_recal_seen, manual_band_seen, manual_trim_seen, enable_seen;
    logic arm, lost_event;
    logic [2:0] publish_hold;

    tacsyn_sync slot_sync (.clk(clk_logic), .rst_n(rst_logic_n), .d(slot_toggle), .q(slot_seen));
    tacsyn_sync enable_sync (.clk(clk_logic), .rst_n(rst_logic_n), .d(enable_toggle), .q(enable_seen));
    tacsyn_sync recal_sync (.clk(clk_logic), .rst_n(rst_logic_n), .d(auto_recal), .q(auto_recal_seen));
    tacsyn_sync band_sync (.clk(clk_logic), .rst_n(rst_logic_n), .d(manual_band), .q(manual_band_seen));
    tacsyn_sync trim_sync (.clk(clk_logic), .rst_n(rst_logic_n), .d(manual_trim), .q(manual_trim_seen));

    assign slot_valid = slot_seen != slot_last;

    tacsyn_sequencer #(.COUNT_WIDTH(COUNT_WIDTH), .CTRIM(CTRIM)) sequencer (
        .clk(clk_logic), .rst_n(rst_logic_n),
        .manual_band(manual_band_seen), .manual_trim(manual_trim_seen), .auto_recal(auto_recal_seen),
        .enable_toggle(enable_seen), .slot_valid(slot_valid), .slot_count(slot_count),
        .lost_event(lost_event), .restart_toggle(restart_toggle),
        .band(band_cal), .trim(trim_cal), .hold_ctrl(hold_ctrl), .hold_c1(hold_c1),
        .force_up(force_up), .force_dn(force_dn), .pfd_en(pfd_en), .arm(arm),
        .cal_done(cal_done_cal), .cal_fail(cal_fail_cal), .gain(gain_cal)
    );

    tacsyn_lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) detector (
        .clk(clk_logic), .rst_n(rst_logic_n), .arm(arm),
        .slot_valid(slot_valid), .slot_count(slot_count),
        .locked(locked_cal), .lost_event(lost_event)
    );

    // The published codes change at most once every four cycles, so the
    // reference domain always copies a settled value.
    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            slot_last <= 1'b0;
            beat <= 1'b0;
            lost_toggle <= 1'b0;
            publish_toggle <= 1'b0;
            publish_hold <= '0;
            band_published <= 4'd8;
            trim_published <= 6'd32;
            gain_published <= '0;
        end else begin
            slot_last <= slot_seen;
            beat <= ~beat;
            if (lost_event) lost_toggle <= ~lost_toggle;
            if (publish_hold != '0) begin
                publish_hold <= publish_hold - 1'b1;
            end else if ({band_cal, trim_cal, gain_cal} != {band_published, trim_published, gain_published}) begin
                {band_published, trim_published, gain_published} <= {band_cal, trim_cal, gain_cal};
                publish_toggle <= ~publish_toggle;
                publish_hold <= 3'd4;
            end
        end
    end

    assign band = manual_band ? band_set : band_cal;
    assign trim = manual_trim ? trim_set : trim_cal;

endmodule
