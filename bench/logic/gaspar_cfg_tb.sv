`timescale 1ns / 1ps

module gaspar_cfg_tb;

  localparam real HALF_PERIOD = 50.0;  // 10 MHz sclk
  localparam int  RANDOM_CODES = 1000;
  localparam int  CHAIN_LOADS = 200;    // per skew
  localparam int  MESSAGES = 20;

  int seed = 20261224;
  realtime skews [0:3];
  int failures = 0;
  int reset_unknowns = 0;
  int section_failures;
  int section_unknowns;
  bit started = 0;

  // SINGLE BLOCK
  logic       rst_n = 1'b1, sclk = 1'b0, sdi = 1'b0, ld = 1'b0;
  logic       sdo;
  logic [3:0] trim;
  realtime    ld_rise_time = -1.0;
  logic       sdo_at_rise;
  logic [3:0] code_sent;

  cfg_model model ();
  gaspar_cfg dut (.rst_n(rst_n), .sclk(sclk), .sdi(sdi), .ld(ld), .sdo(sdo), .trim(trim));

  // TWO CHAINED BLOCKS
  // The far block's sclk is the near block's, delayed by the skew.
  logic       chain_rst_n = 1'b1, chain_sclk = 1'b0, chain_sdi = 1'b0, chain_ld = 1'b0;
  logic       far_sclk = 1'b0;
  logic       near_sdo, far_sdo;
  logic [3:0] near_trim, far_trim;
  realtime    skew = 1.0;
  realtime    chain_ld_rise_time = -1.0;

  always @(chain_sclk) far_sclk <= #(skew) chain_sclk;

  cfg_model near_model ();
  cfg_model far_model ();

  gaspar_cfg near (.rst_n(chain_rst_n), .sclk(chain_sclk), .sdi(chain_sdi), .ld(chain_ld),
                   .sdo(near_sdo), .trim(near_trim));
  gaspar_cfg far (.rst_n(chain_rst_n), .sclk(far_sclk), .sdi(near_sdo), .ld(chain_ld),
                  .sdo(far_sdo), .trim(far_trim));

  // CHECKS
  task automatic fail(input string message);
    failures++;
    section_failures++;
    if (failures <= MESSAGES)
      $display("FAIL at %0.0f ns: %s", $realtime, message);
  endtask

  task automatic expect_bits(input string name, input logic [3:0] actual, input logic [3:0] expected);
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  function automatic int unknown_bits(input logic [4:0] value);
    int count = 0;
    for (int i = 0; i < 5; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic count_unknowns(input string where, input logic [4:0] outputs);
    int count = unknown_bits(outputs);
    if (count > 0) begin
      reset_unknowns += count;
      section_unknowns += count;
      fail($sformatf("%0d unknown outputs %s, sdo and trim read %b", count, where, outputs));
    end
  endtask

  // Trim may change only with ld rising or rst_n low, never while bits shift in.
  always @(trim)
    if (started && rst_n !== 1'b0 && !(ld === 1'b1 && $realtime == ld_rise_time))
      fail($sformatf("trim changed to %b away from a rising ld", trim));

  always @(near_trim or far_trim)
    if (started && chain_rst_n !== 1'b0
        && !(chain_ld === 1'b1 && $realtime == chain_ld_rise_time))
      fail($sformatf("chained trim changed to %b, %b away from a rising ld", near_trim, far_trim));

  // The model moves just before each edge, so these see it already updated.
  always @(posedge sclk) if (started) begin
    sdo_at_rise = sdo;
    #1;
    if (sdo !== sdo_at_rise) fail("sdo changed on the rising edge of sclk");
    expect_bits("trim while shifting", trim, model.trim);
  end

  always @(negedge sclk) if (started) begin
    #1;
    if (sdo !== model.sdo) fail($sformatf("sdo is %b, model %b", sdo, model.sdo));
  end

  always @(posedge ld) if (started) begin
    #1;
    expect_bits("trim after ld", trim, model.trim);
    expect_bits("trim against the code sent", trim, code_sent);
  end

  // SINGLE BLOCK DRIVERS
  // One bit takes one period, low half first, so sclk is idle low between bits.
  task automatic shift_bit(input bit data);
    sdi = data;
    #(HALF_PERIOD);
    model.rise(data);
    sclk = 1'b1;
    #(HALF_PERIOD);
    model.fall();
    sclk = 1'b0;
  endtask

  task automatic shift_code(input bit [3:0] code);
    for (int i = 3; i >= 0; i--) shift_bit(code[i]);
  endtask

  // Setup runs from the last rising sclk edge to ld rising, hold from ld
  // rising to the next rising sclk edge, and shift_bit adds the low half.
  // ld may stay high while the next bits shift in.
  task automatic load(input logic [3:0] code, input realtime setup, input realtime hold,
                      input realtime high = HALF_PERIOD);
    #(setup - HALF_PERIOD);
    code_sent = code;
    model.load();
    ld_rise_time = $realtime;
    ld = 1'b1;
    ld <= #(high) 1'b0;
    #(hold - HALF_PERIOD);
  endtask

  task automatic reset_block();
    #(HALF_PERIOD);
    rst_n = 1'b0;
    model.reset();
    #1;
    count_unknowns("during reset", {sdo, trim});
    expect_bits("trim during reset", trim, model.trim);
    #(2 * HALF_PERIOD);
    rst_n = 1'b1;
    #1;
    count_unknowns("after reset", {sdo, trim});
    expect_bits("trim after reset", trim, model.trim);
    if (sdo !== 1'b0) fail($sformatf("sdo is %b after reset", sdo));
    #(2 * HALF_PERIOD - 1);
  endtask

  // CHAIN DRIVERS
  task automatic chain_bit(input bit data);
    chain_sdi = data;
    #(HALF_PERIOD);
    chain_sclk = 1'b1;
    far_model.rise(near_model.sdo);
    near_model.rise(data);
    #(HALF_PERIOD);
    chain_sclk = 1'b0;
    near_model.fall();
    far_model.fall();
  endtask

  // ld rises a whole period after the near block's last rising edge, so both
  // blocks' sclk is idle for every skew used here.
  task automatic chain_load();
    #(HALF_PERIOD);
    chain_ld_rise_time = $realtime;
    chain_ld = 1'b1;
    near_model.load();
    far_model.load();
    #1;
    expect_bits($sformatf("near trim at %0.0f ns skew", skew), near_trim, near_model.trim);
    expect_bits($sformatf("far trim at %0.0f ns skew", skew), far_trim, far_model.trim);
    #(HALF_PERIOD - 1);
    chain_ld = 1'b0;
    #(HALF_PERIOD);
  endtask

  task automatic chain_reset();
    #(HALF_PERIOD);
    chain_rst_n = 1'b0;
    near_model.reset();
    far_model.reset();
    #(2 * HALF_PERIOD);
    chain_rst_n = 1'b1;
    #1;
    count_unknowns("after reset, near block", {near_sdo, near_trim});
    count_unknowns("after reset, far block", {far_sdo, far_trim});
    expect_bits("near trim after reset", near_trim, near_model.trim);
    expect_bits("far trim after reset", far_trim, far_model.trim);
    #(2 * HALF_PERIOD - 1);
  endtask

  task automatic begin_section();
    section_failures = 0;
    section_unknowns = 0;
  endtask

  task automatic end_section(input string name);
    $display("%-34s %0d failures, %0d unknown outputs", name, section_failures, section_unknowns);
  endtask

  // WATCHDOG
  // The whole run takes 1.3 ms of simulated time.
  initial begin
    #50ms;
    $display("simulation stopped at its time limit");
    $fatal(1);
  end

  initial begin
    bit [3:0] code;
    bit [3:0] near_code, far_code;
    realtime  setup, hold, high;

    skews[0] = 1.0;
    skews[1] = 5.0;
    skews[2] = 20.0;
    skews[3] = 40.0;

    // RESET
    begin_section();
    #(HALF_PERIOD);
    started = 1;
    reset_block();
    for (int i = 0; i < 4; i++) begin
      shift_bit(1'b1);
      #1;
      count_unknowns("on sdo in the first four bits", {sdo, 4'b0000});
    end
    reset_block();
    load(4'b0000, 2 * HALF_PERIOD, 2 * HALF_PERIOD);
    shift_code(4'b0110);
    load(4'b0110, 2 * HALF_PERIOD, 2 * HALF_PERIOD);
    reset_block();
    end_section("reset");

    // SPECIFIED LOAD
    // 0101 after 1000b, MSB first, ld at the shortest setup and hold.
    begin_section();
    shift_code(4'b0101);
    expect_bits("trim before ld", trim, 4'b1000);
    load(4'b0101, HALF_PERIOD, HALF_PERIOD);
    shift_code(4'b1110);
    load(4'b1110, 2 * HALF_PERIOD, 2 * HALF_PERIOD);
    end_section("specified load");

    // RANDOM CODES
    begin_section();
    for (int n = 0; n < RANDOM_CODES; n++) begin
      code = $random(seed);
      shift_code(code);
      setup = HALF_PERIOD + ($unsigned($random(seed)) % 101);
      hold = HALF_PERIOD + ($unsigned($random(seed)) % 101);
      high = HALF_PERIOD + ($unsigned($random(seed)) % 301);
      load(code, setup, hold, high);
    end
    end_section($sformatf("random codes (%0d)", RANDOM_CODES));

    // CHAINED BLOCKS
    foreach (skews[k]) begin
      begin_section();
      skew = skews[k];
      chain_reset();
      for (int n = 0; n < CHAIN_LOADS; n++) begin
        near_code = $random(seed);
        far_code = $random(seed);
        for (int i = 3; i >= 0; i--) chain_bit(far_code[i]);
        for (int i = 3; i >= 0; i--) chain_bit(near_code[i]);
        chain_load();
        expect_bits("near trim against its code", near_trim, near_code);
        expect_bits("far trim against its code", far_trim, far_code);
      end
      end_section($sformatf("chain, far sclk %0.0f ns late", skew));
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule

// REFERENCE MODEL
// Kept as a module, because Icarus 13 reads a bit-select of a class property
// as bit 0.
module cfg_model;
  bit [3:0] shift;
  bit [3:0] trim;
  bit       sdo;

  task automatic reset();
    shift = 4'b0000;
    trim  = 4'b1000;
    sdo   = 1'b0;
  endtask

  task automatic rise(input bit data);
    shift = {shift[2:0], data};
  endtask

  task automatic fall();
    sdo = shift[3];
  endtask

  task automatic load();
    trim = shift;
  endtask
endmodule
