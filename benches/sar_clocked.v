// SAR logic model with its own clock, so that no analog clock source adds breakpoints to the bench.

`timescale 1ns/1ps

module sar_clocked (above, inject_up, inject_down, track, sample, clkc, add, sub, code, ready);
   input wire        above;
   input wire        inject_up;
   input wire        inject_down;
   output wire       track;
   output wire       sample;
   output wire       clkc;
   output wire [11:2] add;
   output wire [11:2] sub;
   output wire [9:0]  code;
   output wire        ready;

   reg    clk = 1'b0;  // set before time 0, so that no edge is seen then
   real   half;  // ns

   initial begin
      if (!$value$plusargs("half=%f", half))
         half = 6.25;
      #0.001 clk = 1;
      forever #(half) clk = ~clk;
   end

   sar_logic sequencer (.clk(clk), .above(above), .inject_up(inject_up), .inject_down(inject_down), .track(track), .sample(sample),
                    .clkc(clkc), .add(add), .sub(sub), .code(code), .ready(ready));
endmodule
