// A small register bank for mapping onto the written libraries. Bank A is eight flops with an
// asynchronous active-low reset on a clock gated by bank_enable, bank B is eight flops that load
// enable_data while write_enable is high, and one scan flop holds the status bit (bank A all ones and
// bank B all zeros), with scan_in and scan_enable on its scan port. The clock gate and the scan flop
// are instantiated by name, and every other cell is left to Yosys.
module register_bank (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       bank_enable,
    input  wire       write_enable,
    input  wire [7:0] reset_data,
    input  wire [7:0] enable_data,
    input  wire       scan_enable,
    input  wire       scan_in,
    output reg  [7:0] reset_bank,
    output reg  [7:0] enable_bank,
    output wire       status
);
    wire gated_clk;
    wire status_next;

    // clock gate
    sky130_fd_sc_hd__dlclkp_2 clock_gate (.CLK(clk), .GATE(bank_enable), .GCLK(gated_clk));

    // bank A
    always @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            reset_bank <= 8'b0;
        else
            reset_bank <= reset_data;

    // bank B
    always @(posedge clk)
        if (write_enable)
            enable_bank <= enable_data;

    // status bit, built from AND and NOT only
    assign status_next = &reset_bank & ~|enable_bank;

    sky130_fd_sc_hd__sdfxtp_4 status_flop (.CLK(clk), .D(status_next), .SCD(scan_in), .SCE(scan_enable),
                                           .Q(status));
endmodule
