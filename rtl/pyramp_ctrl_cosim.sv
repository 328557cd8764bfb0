// -----------------------------------------------------------------------------
// pyramp_ctrl_cosim.sv  pyramp_ctrl on three vectors for d_cosim
// -----------------------------------------------------------------------------
// Bits, first listed first: pins_in clk rst_n cal hv fine comp; pins_out sel_in sel_lo sel_hi sel_hv rst_x rst_ramp ped kick trim[6:0] ftrim[2:0] code_hv valid cal_done cal_fail over under; code_out code[9:0] kind[2:0]
// ngspice's Verilator shim reads an output bit as (1 << i), an int, so no
// vector may be wider than 32 bits. The shim takes the vectors in the order of
// the generated outputs.h, which make ctrl checks.
module pyramp_ctrl_cosim (
    input  logic [5:0]  pins_in,
    output logic [23:0] pins_out,
    output logic [12:0] code_out
);

    logic [6:0] trim;
    logic [2:0] ftrim;
    logic [9:0] code;

    pyramp_ctrl ctrl (
        .clk      (pins_in[5]),
        .rst_n    (pins_in[4]),
        .cal      (pins_in[3]),
        .hv       (pins_in[2]),
        .fine     (pins_in[1]),
        .comp     (pins_in[0]),
        .sel_in   (pins_out[23]),
        .sel_lo   (pins_out[22]),
        .sel_hi   (pins_out[21]),
        .sel_hv   (pins_out[20]),
        .rst_x    (pins_out[19]),
        .rst_ramp (pins_out[18]),
        .ped      (pins_out[17]),
        .kick     (pins_out[16]),
        .trim     (trim),
        .ftrim    (ftrim),
        .code     (code),
        .code_hv  (pins_out[5]),
        .valid    (pins_out[4]),
        .cal_done (pins_out[3]),
        .cal_fail (pins_out[2]),
        .over     (pins_out[1]),
        .under    (pins_out[0])
    );

    assign pins_out[15:9]  = trim;
    assign pins_out[8:6]   = ftrim;
    assign code_out[12:3]  = code;

    // Frame kind for the testbench only: 0 none, 1 V015, 2 VREF, 3 VIN, 4 VIN33
    assign code_out[2:0]   = ctrl.kind;

endmodule
