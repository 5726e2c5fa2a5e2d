module pigvolt_seq_supplied (
    inout vddd,
    inout vss,
    input clk,
    input rst_n,
    input sleep,
    input hold0,
    input hold1,
    input running_d,
    output hdr_off,
    output smp_open,
    output ready
);

    pigvolt_seq logic_cells (.*);

endmodule
