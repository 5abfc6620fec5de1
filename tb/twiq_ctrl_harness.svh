// controller and its d_cosim wrapper, forced to band 19; the including module declares rst_n
logic clk62 = 1'b0;
logic fb = 1'b0;
logic sense = 1'b0;
logic vhi_flag = 1'b0;
logic vlo_flag = 1'b0;
logic reg_we = 1'b0;
logic [3:0] reg_addr = 4'h0;
logic [7:0] reg_wdata = 8'h00;
logic preset, locked, ti_sign, tq_sign;
logic [4:0] band;
logic [3:0] cp, cn, ti, tq;
logic [1:0] mode;
logic [2:0] trim_fail;
logic [7:0] reg_rdata;
logic [29:0] cosim_out;

twiq_ctrl dut (.*);

twiq_ctrl_cosim wrapper (
    .din({rst_n, clk62, fb, sense, vhi_flag, vlo_flag, 1'b1, 5'd19}),
    .dout(cosim_out)
);

always #8 clk62 = ~clk62;
