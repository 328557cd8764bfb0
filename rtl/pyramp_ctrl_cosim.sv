// -----------------------------------------------------------------------------
// pyramp_ctrl_cosim.sv  pyramp_ctrl on two vectors for d_cosim
// -----------------------------------------------------------------------------
// Bits, first listed first: pins_in clk rst_n cal hv fine comp; pins_out sel_in sel_lo sel_hi sel_hv rst_x rst_ramp ped kick trim[6:0] ftrim[2:0] code[9:0] code_hv valid cal_done cal_fail over under kind[2:0]
module pyramp_ctrl_cosim (
    input  logic [5:0]  pins_in,
    output logic [36:0] pins_out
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
        .sel_in   (pins_out[36]),
        .sel_lo   (pins_out[35]),
        .sel_hi   (pins_out[34]),
        .sel_hv   (pins_out[33]),
        .rst_x    (pins_out[32]),
        .rst_ramp (pins_out[31]),
        .ped      (pins_out[30]),
        .kick     (pins_out[29]),
        .trim     (trim),
        .ftrim    (ftrim),
        .code     (code),
        .code_hv  (pins_out[8]),
        .valid    (pins_out[7]),
        .cal_done (pins_out[6]),
        .cal_fail (pins_out[5]),
        .over     (pins_out[4]),
        .under    (pins_out[3])
    );

    assign pins_out[28:22] = trim;
    assign pins_out[21:19] = ftrim;
    assign pins_out[18:9]  = code;

    // Frame kind for the testbench only: 0 none, 1 V015, 2 VREF, 3 VIN, 4 VIN33
    assign pins_out[2:0]   = ctrl.kind;

endmodule
