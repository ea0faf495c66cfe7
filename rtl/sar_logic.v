// Synchronous model of the binary-split switching sequence of the sar10 core, 11 steps a conversion.

`timescale 1ns/1ps

module sar_logic (clk, above, inject_up, inject_down, track, sample, clkc, add, sub, code, ready);
   input wire        clk;          // 12.5 ns at 5 MS/s, 16 cycles a conversion
   input wire        above;        // decision, high when the input is above the reference (OUTN of the comparator)
   input wire        inject_up;    // step 1 only: A3, A7, A8, A9 to VREF as well (+200 LSB)
   input wire        inject_down;  // step 1 only: S3, S7, S8, S9 to VSS as well (-200 LSB)
   output reg        track;
   output reg        sample;
   output wire       clkc;
   output reg [11:2] add;
   output reg [11:2] sub;
   output reg [9:0]  code;
   output reg        ready;        // high for half a cycle once code holds a new conversion

   localparam [11:2] INJECTED = 10'b0011100010;  // groups 9, 8, 7 and 3
   localparam [3:0]  FIRST = 4, LAST = 14, SPARE = 15;

   reg [3:0]  cycle;
   wire [3:0] next = cycle + 4'd1;
   reg [1:11] bits;  // b(1) first, as printed
   reg        comparing;
   integer    step;

   function [9:0] weighted(input [1:11] b);
      weighted = (b[1] ? 284 : 0) + (b[2] ? 344 : 0) + (b[3] ? 158 : 0) + (b[4] ? 114 : 0)
               + (b[5] ? 60 : 0) + (b[6] ? 32 : 0) + (b[7] ? 16 : 0) + (b[8] ? 8 : 0)
               + (b[9] ? 4 : 0) + (b[10] ? 2 : 0) + (b[11] ? 1 : 0);
   endfunction

   assign clkc = clk & comparing;

   // The logic rests in the hold phase, one cycle before the spare cycle of a conversion.
   initial begin
      cycle = LAST;
      comparing = 0;
      track = 0;
      sample = 0;
      add = 0;
      sub = {10{1'b1}};
      bits = 0;
      code = 0;
      ready = 0;
   end

   // RISING EDGE: TRACK and the first pattern
   always @(posedge clk) begin
      cycle <= cycle + 1;
      ready <= 0;
      case (next)
         SPARE: begin
            add <= inject_up ? INJECTED : 10'b0;
            sub <= inject_down ? ~INJECTED : {10{1'b1}};
         end
         0: track <= 1;
         3: track <= 0;
      endcase
   end

   // FALLING EDGE: SAMPLE, the comparison window, decisions and the move of the next group
   // The window opens and closes while clk is low, so that CLKC has no glitch.
   always @(negedge clk) begin
      comparing <= (cycle >= FIRST - 1) && (cycle < LAST);
      if (cycle == 2)
         sample <= 0;
      if (cycle == SPARE)
         sample <= 1;
      if (cycle >= FIRST && cycle <= LAST) begin
         step = cycle - FIRST + 1;
         bits[step] = above;
         if (step == 1) begin
            add <= (add & ~INJECTED) | (above ? 10'b1 : 10'b0);
            sub <= (sub | INJECTED) & (above ? {10{1'b1}} : ~10'b1);
         end else if (step < 11) begin
            add[step + 1] <= above;
            sub[step + 1] <= above;
         end else begin
            code <= weighted(bits);
            ready <= 1;
            $display("sar_logic: code %0d bits %b at %0t", weighted(bits), bits, $time);
         end
      end
   end
endmodule
