// stand-in with the ports of medal_ctrl, used only to exercise the co-simulation plumbing
module medal_ctrl (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        lead,
    input  wire [13:0] count,
    input  wire [3:0]  addr,
    input  wire [15:0] wdata,
    input  wire        we,
    output reg  [15:0] rdata,
    output reg  [3:0]  dco_coarse,
    output reg  [4:0]  dco_medium,
    output reg  [5:0]  dco_fine,
    output reg         dco_run,
    output reg         pfd_clear,
    output reg         pfd_replica,
    output reg         div_clear,
    output reg  [4:0]  div_ratio,
    output reg  [3:0]  duty_coarse,
    output reg  [4:0]  duty_fine,
    output reg         duty_cal,
    output reg         count_en,
    output reg         lock,
    output reg         lol,
    output reg         cal_fail,
    output reg         duty_done,
    output reg         duty_fail,
    output reg         reg_error
);
    reg lead_q;
    reg [2:0] clear_count;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) lead_q <= 1'b0;
        else lead_q <= lead;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {dco_coarse, dco_medium, dco_fine} <= {4'd8, 5'd16, 6'd32};
            {dco_run, pfd_clear, pfd_replica, div_clear} <= 4'b0111;
            div_ratio <= 5'd16;
            {duty_coarse, duty_fine, duty_cal, count_en} <= 0;
            {lock, lol, cal_fail, duty_done, duty_fail, reg_error} <= 0;
            clear_count <= 0;
            rdata <= 0;
        end else if (we) begin
            {dco_coarse, dco_medium, dco_fine} <= wdata[14:0];
            {dco_run, pfd_clear, div_clear} <= 3'b011;
            clear_count <= 3'd2;
            rdata <= wdata;
        end else if (clear_count != 0) begin
            clear_count <= clear_count - 1'b1;
            if (clear_count == 1) {dco_run, pfd_clear, div_clear} <= 3'b100;
        end else if (dco_run) begin
            dco_fine <= lead_q ? dco_fine - 1'b1 : dco_fine + 1'b1;
            rdata <= {1'b0, dco_coarse, dco_medium, dco_fine};
        end
    end
endmodule
