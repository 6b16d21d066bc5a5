`timescale 1ps / 1ps

// The d_cosim shims of ngspice carry at most 32 bits a port, so the pins are
// packed MSB first into these vectors. Verilator lists the ports by storage
// width and then in declaration order, so count (16-bit storage) is declared
// ahead of control, and the deck lists its bridges in this order.
module medal_cosim (
    input  wire [13:0] count,
    input  wire [23:0] control,
    output wire [31:0] loop_pins,
    output wire [24:0] readback,
    output wire [17:0] integral
);
    wire        clk   = control[23];
    wire        rst_n = control[22];
    wire        lead  = control[21];
    wire        we    = control[20];
    wire [3:0]  addr  = control[19:16];
    wire [15:0] wdata = control[15:0];

    wire [15:0] rdata;
    wire [3:0]  dco_coarse;
    wire [4:0]  dco_medium;
    wire [5:0]  dco_fine;
    wire        dco_run, pfd_clear, pfd_replica, div_clear;
    wire [4:0]  div_ratio;
    wire [3:0]  duty_coarse;
    wire [4:0]  duty_fine;
    wire        duty_cal, count_en;
    // the loop benches run the duty generator apart from the logic, so duty_copy has no bridge
    /* verilator lint_off UNUSEDSIGNAL */
    wire        duty_copy;
    /* verilator lint_on UNUSEDSIGNAL */
    wire        lock, lol, cal_fail, duty_done, duty_fail, reg_error;

    medal_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .lead(lead), .count(count),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .dco_coarse(dco_coarse), .dco_medium(dco_medium), .dco_fine(dco_fine), .dco_run(dco_run),
        .pfd_clear(pfd_clear), .pfd_replica(pfd_replica), .div_clear(div_clear), .div_ratio(div_ratio),
        .duty_coarse(duty_coarse), .duty_fine(duty_fine), .duty_cal(duty_cal), .duty_copy(duty_copy),
        .count_en(count_en),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .duty_done(duty_done), .duty_fail(duty_fail),
        .reg_error(reg_error)
    );

    assign loop_pins = {dco_coarse, dco_medium, dco_fine, dco_run,
                        pfd_clear, pfd_replica, div_clear, div_ratio,
                        duty_cal, count_en,
                        lock, lol, cal_fail, duty_done, duty_fail, reg_error};

    assign readback = {duty_coarse, duty_fine, rdata};

    // the integral path is logged by the loop bench, so it is taken from inside the controller
    assign integral = ctrl.integral;
endmodule
