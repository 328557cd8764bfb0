// -----------------------------------------------------------------------------
// pyramp_ctrl_cosim.sv  pyramp_ctrl on two vectors for d_cosim
// -----------------------------------------------------------------------------
// Bits, first listed first: pins_in clk rst_n cal comp; pins_out sel_in sel_lo sel_hi rst_x rst_ramp ped kick trim[6:0] code[9:0] valid cal_done cal_fail over under kind[1:0]
module pyramp_ctrl_cosim (
    input  logic [3:0]  pins_in,
    output logic [30:0] pins_out
);

    logic [6:0] trim;
    logic [9:0] code;

    pyramp_ctrl ctrl (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .cal      (pins_in[1]),
        .comp     (pins_in[0]),
        .sel_in   (pins_out[30]),
        .sel_lo   (pins_out[29]),
        .sel_hi   (pins_out[28]),
        .rst_x    (pins_out[27]),
        .rst_ramp (pins_out[26]),
        .ped      (pins_out[25]),
        .kick     (pins_out[24]),
        .trim     (trim),
        .code     (code),
        .valid    (pins_out[6]),
        .cal_done (pins_out[5]),
        .cal_fail (pins_out[4]),
        .over     (pins_out[3]),
        .under    (pins_out[2])
    );

    assign pins_out[23:17] = trim;
    assign pins_out[16:7]  = code;

    // Frame kind for the testbench only: 0 none, 1 V015, 2 VREF, 3 VIN
    assign pins_out[1:0]   = ctrl.kind;

endmodule
