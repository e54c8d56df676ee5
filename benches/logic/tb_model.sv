`timescale 1ns/1ps

// Search logic against the model's amplitude table, one search per case
module tb_model;

  localparam int Codes = 32;
  localparam int Trials = 5;
  localparam int Waits = Trials + 1;
  localparam int Settle = 64;
  localparam int MaxReports = 30;
  localparam logic [10:0] ResetOutputs = 11'b1_11111_0_0_0_1_0;

  `include "harness.svh"

  int  failures = 0;
  int  cases = 0;
  real peaks[Codes];

  // Present case
  string      name;
  string      crystal;
  real        threshold;
  logic       full_drive;
  int         select;
  int         reset_at;
  int         select_after;
  int         change_at;
  int         change_to;
  int         want_code;
  int         want_low;
  int         want_trial[1:Trials];

  function automatic logic [10:0] outputs();
    return {leg_en, code, locked, amp_low, det_rst, sample, strobe};
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= MaxReports) $display("FAIL %s t=%0t: %s", name, $time, what);
  endtask

  // Comparator
  // The table holds no peak with the leg on, so the case gives the full-drive
  // answer. A dead crystal has no amplitude at any code.
  function automatic logic decision();
    real peak;
    if (leg_en !== 1'b0) return full_drive;
    if ($isunknown(code)) return 1'bx;
    peak = (crystal == "dead") ? 0.0 : peaks[code];
    return peak >= threshold;
  endfunction

  logic    strobe_leg[$];
  int      strobe_code[$];
  realtime sample_falls[$];
  realtime lock_time;

  always @(posedge strobe) begin
    strobe_leg.push_back(leg_en);
    strobe_code.push_back(code);
    cmp_out <= #(CmpDelay) decision();
  end

  always @(negedge sample) sample_falls.push_back($realtime);
  always @(posedge locked) lock_time = $realtime;

  // Table and case files
  function automatic string strip(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        if (i == 0) return "";
        return line.substr(0, i - 1);
      end
    return line;
  endfunction

  task automatic read_table(input string path);
    int    file;
    int    number;
    int    count;
    int    index;
    real   value;
    string line;
    string word;
    string extra;
    bit    seen[Codes];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open table %s", path);
    number = 0;
    count = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      line = strip(line);
      if ($sscanf(line, "%s", word) < 1) continue;
      if (word == "trip_v" && $sscanf(line, "%s %f %s", word, value, extra) == 2) continue;
      if (word == "code" && $sscanf(line, "%s %d %f %s", word, index, value, extra) == 3
          && index >= 0 && index < Codes && !seen[index]) begin
        seen[index] = 1'b1;
        peaks[index] = value;
        count++;
        continue;
      end
      $fatal(1, "%s:%0d: cannot read '%s'", path, number, line);
    end
    $fclose(file);
    if (count != Codes) $fatal(1, "%s: %0d codes, need %0d", path, count, Codes);
  endtask

  // Reset in the middle of a cycle, held for three cycles
  task automatic apply_reset();
    @(posedge clk);
    #(Period * 0.3) rst_n = 1'b0;
    #1;
    if (outputs() !== ResetOutputs) fail($sformatf("outputs %b in reset", outputs()));
    repeat (3) begin
      @(negedge clk);
      if (outputs() !== ResetOutputs) fail($sformatf("outputs %b in reset", outputs()));
    end
  endtask

  task automatic clear_records();
    strobe_leg.delete();
    strobe_code.delete();
    sample_falls.delete();
    lock_time = 0;
  endtask

  task automatic check_search(input int length, input realtime release_time);
    real cycles;

    if (sample_falls.size() != Waits)
      fail($sformatf("%0d sample falls, want %0d", sample_falls.size(), Waits));
    else
      for (int i = 1; i < Waits; i++) begin
        cycles = (sample_falls[i] - sample_falls[i-1]) / Period;
        if (cycles < length - 0.01 || cycles > length + 0.01)
          fail($sformatf("wait %0d lasted %0.2f cycles, want %0d", i, cycles, length));
      end

    // Two synchroniser edges pass before the first wait
    cycles = (lock_time - release_time) / Period;
    if (cycles < Waits * length + 1.49 || cycles > Waits * length + 1.51)
      fail($sformatf("lock %0.2f cycles after release, want %0d.5", cycles, Waits * length + 1));

    if (strobe_code.size() != Waits)
      fail($sformatf("%0d strobes, want %0d", strobe_code.size(), Waits));
    else begin
      if (strobe_leg[0] !== 1'b1 || strobe_code[0] != 31)
        fail($sformatf("first strobe at leg %b code %0d, want full drive", strobe_leg[0],
                       strobe_code[0]));
      for (int w = 1; w <= Trials; w++)
        if (strobe_leg[w] !== 1'b0 || strobe_code[w] != want_trial[w])
          fail($sformatf("trial %0d at leg %b code %0d, want code %0d", w, strobe_leg[w],
                         strobe_code[w], want_trial[w]));
    end

    if (locked !== 1'b1 || code !== 5'(want_code) || amp_low !== 1'(want_low))
      fail($sformatf("locked %b code %0d amp_low %b, want code %0d amp_low %0d", locked, code,
                     amp_low, want_code, want_low));
  endtask

  task automatic run_case();
    int          length;
    int          cycle;
    realtime     release_time;
    logic [10:0] now;
    logic [10:0] held;

    cmp_out = 1'bx;
    wait_sel = 4'(select);
    apply_reset();

    // Reset again part way through a search
    if (reset_at >= 0) begin
      @(negedge clk) rst_n = 1'b1;
      repeat (reset_at) @(negedge clk);
      apply_reset();
      wait_sel = 4'(select_after);
    end

    length = 1 << (select_after + 5);
    clear_records();
    @(negedge clk) rst_n = 1'b1;
    release_time = $realtime;

    // wait_sel is taken on the second edge after release and ignored afterwards
    cycle = 0;
    while (locked !== 1'b1 && cycle < Waits * length + 8) begin
      @(negedge clk);
      cycle++;
      if (cycle == change_at) wait_sel = 4'(change_to);
      // Icarus 13 answers 1 for $isunknown of a concatenation or a function result,
      // so we test a copy.
      now = outputs();
      if (locked !== 1'b1 && (locked !== 1'b0 || amp_low !== 1'b0 || $isunknown(now)))
        fail($sformatf("outputs %b during the search", now));
    end
    if (locked !== 1'b1) fail($sformatf("no lock after %0d cycles", cycle));
    check_search(length, release_time);

    // Everything stops once locked
    held = outputs();
    repeat (Settle) begin
      @(negedge clk);
      if (outputs() !== held) fail($sformatf("outputs %b after the lock, were %b", outputs(), held));
    end
    if (strobe_code.size() > Waits) fail("strobe after the lock");

    cases++;
    $display("case %s: threshold %0.6f V, wait_sel %0d, lock at code %0d after %0.1f cycles",
             name, threshold, select_after, code, (lock_time - release_time) / Period);
  endtask

  initial begin
    string table_path;
    string cases_path;
    string line;
    string extra;
    int    file;
    int    number;
    int    full;

    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table=");
    if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "no +cases=");
    read_table(table_path);

    file = $fopen(cases_path, "r");
    if (file == 0) $fatal(1, "cannot open cases %s", cases_path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      line = strip(line);
      if ($sscanf(line, "%s", name) < 1) continue;
      if ($sscanf(line, "%s %s %f %d %d %d %d %d %d %d %d %d %d %d %d %d %s", name, crystal,
                  threshold, full, select, reset_at, select_after, change_at, change_to,
                  want_code, want_low, want_trial[1], want_trial[2], want_trial[3],
                  want_trial[4], want_trial[5], extra) != 16
          || (crystal != "live" && crystal != "dead") || full < 0 || full > 1
          || select < 0 || select > 15 || select_after < 0 || select_after > 15
          || change_to < 0 || change_to > 15 || (change_at >= 0 && change_at < 2)
          || want_code < 0 || want_code >= Codes || want_low < 0 || want_low > 1)
        $fatal(1, "%s:%0d: cannot read '%s'", cases_path, number, line);
      full_drive = 1'(full);
      if (reset_at < 0) select_after = select;
      run_case();
    end
    $fclose(file);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
