// jerboa-rail trim routine over model parts

`timescale 1ns / 1ps

// Trims a range of the parts that benches/trim_model.py draws, one after another on one
// model instance, at the tester condition. Plusargs:
//
//   +parts=FILE    lines "PART OFFSET STEP", parts numbered from 1; lines starting with # skipped
//   +results=FILE  one line a part: PART OFFSET STEP CODE EXACT VERIFY_PCT MISS
//   +first=N       first part of the range
//   +count=N       number of parts in the range
//
// Each part starts from the same state whatever came before it, so a range gives the same
// lines as the same parts inside a longer run: en is held low for OFF_NS until the output
// has run down to 0 V, then the routine starts and applies code 8, and en rises one model step
// later, so that the model's held-off state is set by code 8 and this part alone. Every edge of
// the bench falls half a model step after a model step, so no edge races the model.

module trim_model_tb;
  parameter real VIN = 3.3;
  parameter real VREF = 0.9;
  parameter real ILOAD = 4.5e-3;
  parameter real OFF_NS = 160.0e3;
  parameter real POLL_NS = 1.0e3;
  parameter int POLL_LIMIT = 1000;

  real vin, vref, iout, vout;
  logic en, start;
  logic comp;
  logic [4:0] trim;
  logic [15:0] dac;
  logic done, miss;
  logic [4:0] code;

  string parts_name, results_name, line, rest;
  integer parts_file, results_file, first, count, last;
  integer part, number, fields, polls;
  real offset, step;

  jerboa_ldo dut (
      .vin(vin), .vref(vref), .en(en),
      .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
      .iout(iout), .vout(vout)
  );

  trim_routine routine (
      .start(start), .comp(comp), .trim(trim), .dac(dac), .done(done), .miss(miss), .code(code)
  );

  // the voltmeter's comparator
  assign comp = vout > routine.DAC_FULL_V * dac / ((2.0 ** routine.DAC_BITS) - 1.0);

  task automatic fail(input string reason);
    begin
      $display("trim_model_tb: error: %s", reason);
      $fatal(1);
    end
  endtask

  initial begin
    if (!$value$plusargs("parts=%s", parts_name)) fail("no +parts=FILE");
    if (!$value$plusargs("results=%s", results_name)) fail("no +results=FILE");
    if (!$value$plusargs("first=%d", first)) fail("no +first=N");
    if (!$value$plusargs("count=%d", count)) fail("no +count=N");
    if (first < 1 || count < 1) fail("the range needs first >= 1 and count >= 1");
    last = first + count - 1;

    parts_file = $fopen(parts_name, "r");
    if (parts_file == 0) fail({"cannot open ", parts_name});
    results_file = $fopen(results_name, "w");
    if (results_file == 0) fail({"cannot open ", results_name});

    vin = VIN;
    vref = VREF;
    iout = ILOAD;
    en = 1'b0;
    start = 1'b0;
    #(5.0);

    part = first;
    while (part <= last) begin
      // read the next part's line
      if ($fgets(line, parts_file) == 0) begin
        $display("trim_model_tb: error: %s ends before part %0d", parts_name, part);
        $fatal(1);
      end
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%d %f %f %s", number, offset, step, rest);
      if (fields != 3) fail({"unreadable part line: ", line});
      if (number < part && part > first) fail({"part out of order: ", line});
      if (number < part) continue;
      if (number > part) begin
        $display("trim_model_tb: error: part %0d follows part %0d in %s", number, part - 1, parts_name);
        $fatal(1);
      end

      // hold the part off
      en = 1'b0;
      dut.offset = offset;
      dut.step = step;
      #(OFF_NS);
      if (vout != 0.0) begin
        $display("trim_model_tb: error: part %0d output still at %.6f V after %.0f ns off", part, vout, OFF_NS);
        $fatal(1);
      end

      // start, then power the part
      $display("trim_model_tb: part %0d", part);
      start = 1'b1;
      #(10.0);
      en = 1'b1;

      // wait for done
      polls = 0;
      while (done !== 1'b1 && polls < POLL_LIMIT) begin
        #(POLL_NS);
        polls = polls + 1;
      end
      if (done !== 1'b1) begin
        $display("trim_model_tb: error: part %0d not done after %0d polls", part, POLL_LIMIT);
        $fatal(1);
      end

      $fdisplay(results_file, "%0d %.9e %.9e %0d %.6f %.6f %0d", part, offset, step, code,
                routine.exact, routine.verify_pct, miss);
      start = 1'b0;
      en = 1'b0;
      if ((part - first + 1) % 50 == 0 || part == last)
        $display("trim_model_tb: parts %0d to %0d, %0d done", first, last, part - first + 1);
      part = part + 1;
    end

    $fclose(results_file);
    $fclose(parts_file);
    $finish;
  end
endmodule
