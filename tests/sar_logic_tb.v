// Icarus testbench of rtl/sar_logic.v against the patterns that tools/sar_patterns.py writes.

`timescale 1ns/1ps

module sar_logic_tb;
   reg        clk = 0;
   reg        above = 0;
   reg        inject_up = 0;
   reg        inject_down = 0;
   wire       track, sample, clkc, ready;
   wire [11:2] add, sub;
   wire [9:0] code;

   sar_logic dut (.clk(clk), .above(above), .inject_up(inject_up), .inject_down(inject_down),
                  .track(track), .sample(sample), .clkc(clkc), .add(add), .sub(sub), .code(code), .ready(ready));

   always #6.25 clk = ~clk;

   integer    file, status, step, sequences, failures;
   reg [8*400:1] line;
   reg [3:0]  mode;
   reg [10:0] bits;
   reg [9:0]  want_add [1:11];
   reg [9:0]  want_sub [1:11];
   reg [9:0]  want_code;
   reg [8*256:1] path;

   // TIMING: against the rise of TRACK, in ns
   real track_rise = -1.0, sample_rise = -1.0;
   integer comparisons = 0, timing_failures = 0, track_rises = 0;

   task timing(input real got, input real want, input [8*24:1] what);
      if (got != want) begin
         timing_failures = timing_failures + 1;
         if (timing_failures <= 10)
            $display("mismatch: %0s at %0.3f ns after TRACK rises, expected %0.3f", what, got, want);
      end
   endtask

   always @(posedge sample) sample_rise = $realtime;
   always @(posedge track) begin
      track_rise = $realtime;
      track_rises = track_rises + 1;
      timing(track_rise - sample_rise, 6.25, "SAMPLE rise");
      comparisons = 0;
   end
   always @(negedge sample) if (track_rise >= 0) timing($realtime - track_rise, 31.25, "SAMPLE fall");
   always @(negedge track) timing($realtime - track_rise, 37.5, "TRACK fall");
   always @(posedge clkc) begin
      comparisons = comparisons + 1;
      timing($realtime - track_rise, 50.0 + 12.5 * (comparisons - 1), "CLKC rise");
      if (track || sample)
         timing(1.0, 0.0, "TRACK or SAMPLE high");
   end

   // $fgets fills the register from its low end, so the line's first character is its highest non-zero byte
   function [7:0] first_char(input [8*400:1] text);
      integer i;
      begin
         first_char = 0;
         for (i = 400; i >= 1 && first_char == 0; i = i - 1)
            first_char = text[8*i -: 8];
      end
   endfunction

   task read_line(output reg found);
      begin
         found = 0;
         while (!found && !$feof(file)) begin
            line = 0;
            status = $fgets(line, file);
            if (status > 0 && first_char(line) != "#" && first_char(line) != "\n") begin
               status = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h",
                                mode, bits,
                                want_add[1], want_sub[1], want_add[2], want_sub[2], want_add[3], want_sub[3],
                                want_add[4], want_sub[4], want_add[5], want_sub[5], want_add[6], want_sub[6],
                                want_add[7], want_sub[7], want_add[8], want_sub[8], want_add[9], want_sub[9],
                                want_add[10], want_sub[10], want_add[11], want_sub[11], want_code);
               if (status == 25)
                  found = 1;
               else begin
                  $display("SAR-LOGIC FAIL: garbled line in %0s: %0s", path, line);
                  $finish;
               end
            end
         end
      end
   endtask

   reg found;
   initial begin
      if (!$value$plusargs("patterns=%s", path)) begin
         $display("SAR-LOGIC FAIL: no +patterns=FILE");
         $finish;
      end
      file = $fopen(path, "r");
      if (file == 0) begin
         $display("SAR-LOGIC FAIL: cannot read %0s", path);
         $finish;
      end
      sequences = 0;
      failures = 0;
      read_line(found);
      if (!found) begin
         $display("SAR-LOGIC FAIL: no pattern in %0s", path);
         $finish;
      end
      while (found) begin
         inject_up = (mode == 1);
         inject_down = (mode == 2);
         for (step = 1; step <= 11; step = step + 1) begin
            @(posedge clkc);
            #1;
            if (add !== want_add[step] || sub !== want_sub[step]) begin
               failures = failures + 1;
               if (failures <= 10)
                  $display("mismatch: mode %0d decisions %b step %0d: ADD %h SUB %h, expected %h %h",
                           mode, bits, step, add, sub, want_add[step], want_sub[step]);
            end
            above = bits[11 - step];
         end
         @(posedge ready);
         #1;
         if (code !== want_code) begin
            failures = failures + 1;
            if (failures <= 10)
               $display("mismatch: mode %0d decisions %b: code %0d, expected %0d", mode, bits, code, want_code);
         end
         sequences = sequences + 1;
         read_line(found);
      end
      if (track_rises != sequences)
         timing(track_rises, sequences, "TRACK rises");
      failures = failures + timing_failures;
      if (failures == 0)
         $display("SAR-LOGIC PASS: %0d sequences", sequences);
      else
         $display("SAR-LOGIC FAIL: %0d mismatches in %0d sequences", failures, sequences);
      $finish;
   end
endmodule
