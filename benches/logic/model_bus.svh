// Model instance, reference clock and APB tasks shared by the model testbenches.
    logic        ref_clk = 1'b0, rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, lock, lol;
    real         temperature_c;

    sigtide_model dut (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .lock          (lock),
        .lol           (lol),
        .temperature_c (temperature_c)
    );

    always #5000 ref_clk = !ref_clk;

    // APB
    task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        psel   <= 1'b1;
        pwrite <= 1'b1;
        paddr  <= address;
        pwdata <= data;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    bit access_ready;

    task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
        @(posedge ref_clk);
        psel   <= 1'b1;
        pwrite <= 1'b0;
        paddr  <= address;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        access_ready = pready;
        data = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask
