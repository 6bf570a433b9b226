`timescale 1ns/1ps

module logic_reset_tb;

  localparam realtime PERIOD = 500ns;
  localparam int OUTPUTS = 8;
  localparam int CHECKED_PERIODS = 300;

  logic CLK = 0, RST_N, EN = 0, TEST = 0;
  logic [OUTPUTS-1:0] outputs;
  bit checking = 0;
  realtime first_unknown[OUTPUTS];
  string names[OUTPUTS] = '{
      "rtl EN_BIAS", "rtl STR", "rtl BUF_EN", "rtl READY",
      "netlist EN_BIAS", "netlist STR", "netlist BUF_EN", "netlist READY"
  };

  sequencer rtl (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .TEST(TEST),
      .EN_BIAS(outputs[0]), .STR(outputs[1]), .BUF_EN(outputs[2]), .READY(outputs[3])
  );

  sequencer_netlist netlist (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .TEST(TEST),
      .EN_BIAS(outputs[4]), .STR(outputs[5]), .BUF_EN(outputs[6]), .READY(outputs[7])
  );

  always #(PERIOD / 2) CLK = ~CLK;

  always @(posedge CLK) begin
    #100ns EN = 1;
    #25ns EN = 0;
  end

  // just before every clock edge
  always @(CLK) begin
    #(PERIOD / 2 - 1ns);
    if (checking)
      for (int index = 0; index < OUTPUTS; index++)
        if ($isunknown(outputs[index]) && first_unknown[index] < 0) first_unknown[index] = $realtime;
  end

  initial begin
    int unknown = 0;

    foreach (first_unknown[index]) first_unknown[index] = -1;

    // power-up: every register unknown and RST_N undriven until the reset is asserted
    #10ns RST_N = 0;
    #1ns checking = 1;
    repeat (3) @(posedge CLK);
    #(PERIOD / 5) RST_N = 1;
    repeat (CHECKED_PERIODS) @(posedge CLK);

    // TEST from a running sequence
    #30ns TEST = 1;
    repeat (2) @(posedge CLK);
    #(PERIOD * 0.7) TEST = 0;
    repeat (CHECKED_PERIODS) @(posedge CLK);

    foreach (first_unknown[index])
      if (first_unknown[index] >= 0) begin
        unknown++;
        $display("unknown output %s at %0.1f ns", names[index], first_unknown[index]);
      end
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
