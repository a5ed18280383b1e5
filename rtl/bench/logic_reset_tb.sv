// Logic reset test

`timescale 1ps / 1ps

module logic_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        reg_write;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic [31:0] reg_rdata;
  logic        dcc_up;
  logic [31:0] word;
  logic [6:0]  trim;
  logic        swap;
  logic [2:0]  precode;
  logic [4:0]  maincode;
  logic [3:0]  postcode;

  bastap_logic dut (.*);

  always #640 clk = ~clk;

  // Count the x and z bits on every output
  function automatic int unknown_bits();
    logic [82:0] outputs;
    int count;
    outputs = {reg_rdata, word, trim, swap, precode, maincode, postcode};
    count = 0;
    foreach (outputs[i])
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  int unknown;
  int worst;

  initial begin
    // Start with every register unknown and hold reset for a few edges
    rst_n = 1'b0;
    reg_write = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 32'd0;
    dcc_up = 1'b0;
    $display("logic reset: holding reset for 3 edges from an all-x start");
    repeat (3) @(posedge clk);
    #1;

    // Read every address while still in reset, then after release
    unknown = 0;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      worst = unknown_bits();
      if (worst > 0)
        $display("logic reset: %0d unknown output bits in reset with reg_addr %0d", worst, address);
      unknown = unknown > worst ? unknown : worst;
    end

    rst_n = 1'b1;
    reg_addr = 3'd0;
    @(posedge clk);
    #1;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      worst = unknown_bits();
      if (worst > 0)
        $display("logic reset: %0d unknown output bits after release with reg_addr %0d", worst, address);
      unknown = unknown > worst ? unknown : worst;
    end

    $display("logic reset: %s", unknown == 0 ? "pass" : "FAIL");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
