`timescale 1ns / 1ps

module twiq_ctrl_cosim #(
    parameter bit TRIM_POLARITY = 1'b1,
    parameter int PRESET_CYCLES = 64,
    parameter int MODE_WAIT = 16
) (
    input  logic [11:0] din,
    output logic [29:0] dout
);

    wire rst_n = din[11];
    wire clk62 = din[10];
    wire band_force = din[5];
    wire [4:0] band_value = din[4:0];

    logic preset, locked, ti_sign, tq_sign;
    logic [4:0] band;
    logic [3:0] cp, cn, ti, tq;
    logic [1:0] mode;
    logic [2:0] trim_fail;

    // forced band: BAND on the fourth cycle after reset, then CTRL with the override bit
    logic [2:0] step;
    logic reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;

    always_ff @(posedge clk62 or negedge rst_n)
        if (!rst_n) step <= '0;
        else if (step != 3'd7) step <= step + 3'd1;

    always_comb begin
        reg_we = 1'b0;
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
        if (band_force && step == 3'd4) begin
            reg_we = 1'b1;
            reg_addr = 4'h2;
            reg_wdata = {3'b000, band_value};
        end else if (band_force && step == 3'd5) begin
            reg_we = 1'b1;
            reg_addr = 4'h0;
            reg_wdata = {4'b0001, TRIM_POLARITY, 3'b101};
        end
    end

    twiq_ctrl #(.TRIM_POLARITY(TRIM_POLARITY), .PRESET_CYCLES(PRESET_CYCLES), .MODE_WAIT(MODE_WAIT)) ctrl (
        .clk62(clk62),
        .rst_n(rst_n),
        .fb(din[9]),
        .sense(din[8]),
        .vhi_flag(din[7]),
        .vlo_flag(din[6]),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .preset(preset),
        .band(band),
        .cp(cp),
        .cn(cn),
        .mode(mode),
        .ti(ti),
        .ti_sign(ti_sign),
        .tq(tq),
        .tq_sign(tq_sign),
        .locked(locked),
        .trim_fail(trim_fail),
        .reg_rdata()
    );

    // failure flags of the alpha, I pair and Q pair trims, in that order
    assign dout = {preset, band, cp, cn, mode, ti, ti_sign, tq, tq_sign, locked, trim_fail[2], trim_fail[0], trim_fail[1]};

endmodule
