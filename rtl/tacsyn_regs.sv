module tacsyn_regs (
    input  logic pclk,
    input  logic rst_n,
    input  logic psel,
    input  logic penable,
    input  logic pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic pready,
    output logic pslverr,
    input  logic [3:0] band_now,
    input  logic [5:0] trim_now,
    input  logic [7:0] gain,
    input  logic locked,
    input  logic cal_done,
    input  logic cal_fail,
    input  logic no_clock,
    input  logic lost_event,
    output logic en,
    output logic auto_recal,
    output logic manual_band,
    output logic manual_trim,
    output logic [3:0] band_set,
    output logic [5:0] trim_set,
    output logic lost
);

    localparam logic [3:0] CTRL = 4'h0;
    localparam logic [3:0] BAND = 4'h1;
    localparam logic [3:0] TRIM = 4'h2;
    localparam logic [3:0] STATUS = 4'h3;
    localparam logic [3:0] GAIN = 4'h4;
    localparam logic [3:0] MODE = 4'h5;

    logic write;
    logic mapped;

    assign write = psel && penable && pwrite;
    assign mapped = paddr <= MODE;
    assign pready = 1'b1;
    assign pslverr = psel && penable && !mapped;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            {manual_trim, manual_band, auto_recal, en} <= '0;
            band_set <= 4'd8;
            trim_set <= 6'd32;
            lost <= 1'b0;
        end else begin
            if (write && paddr == CTRL) {manual_trim, manual_band, auto_recal, en} <= pwdata[3:0];
            if (write && paddr == BAND) band_set <= pwdata[3:0];
            if (write && paddr == TRIM) trim_set <= pwdata[5:0];

            // lost is sticky and cleared by writing one
            if (lost_event) lost <= 1'b1;
            else if (write && paddr == STATUS && pwdata[4]) lost <= 1'b0;
        end
    end

    always_comb begin
        case (paddr)
            CTRL: prdata = {4'b0, manual_trim, manual_band, auto_recal, en};
            BAND: prdata = {4'b0, band_now};
            TRIM: prdata = {2'b0, trim_now};
            STATUS: prdata = {3'b0, lost, no_clock, cal_fail, cal_done, locked};
            GAIN: prdata = gain;
            MODE: prdata = 8'h01;
            default: prdata = 8'h00;
        endcase
    end

endmodule
