// The register bank of synth/register_bank.v with its status logic passed through one
// sky130_fd_sc_hd__nand2_1, a kit cell that the written libraries do not hold, so the mapping check
// must refuse the netlist. The cell is declared as a blackbox, as a kit cell model would be.
(* blackbox *)
module sky130_fd_sc_hd__nand2_1 (input A, input B, output Y);
endmodule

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
    wire all_set;
    wire all_set_n;
    wire status_next;

    sky130_fd_sc_hd__dlclkp_2 clock_gate (.CLK(clk), .GATE(bank_enable), .GCLK(gated_clk));

    always @(posedge gated_clk or negedge reset_n)
        if (!reset_n)
            reset_bank <= 8'b0;
        else
            reset_bank <= reset_data;

    always @(posedge clk)
        if (write_enable)
            enable_bank <= enable_data;

    assign all_set = &reset_bank & ~|enable_bank;
    sky130_fd_sc_hd__nand2_1 foreign (.A(all_set), .B(all_set), .Y(all_set_n));
    assign status_next = ~all_set_n;

    sky130_fd_sc_hd__sdfxtp_4 status_flop (.CLK(clk), .D(status_next), .SCD(scan_in), .SCE(scan_enable),
                                           .Q(status));
endmodule
