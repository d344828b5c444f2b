`timescale 1ns / 1ps

module reset_tb;

  localparam int OutputBits = 41;
  localparam int RunCycles  = 3000;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_free = 1'b0;
  logic        div;
  logic [8:0]  count = 9'd256;
  logic        refleads = 1'b1;
  logic        divleads = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [2:0]  paddr = 3'd0;
  logic [15:0] pwdata = 16'd0;

  logic        en, preset, presethi, sync, gate, pready, pslverr;
  logic [3:0]  band;
  logic [4:0]  trim;
  logic [1:0]  nsel;
  logic [6:0]  offset;
  logic [15:0] prdata;

  comring_ctrl dut (
    .refclk, .rst_n, .div, .count, .refleads, .divleads,
    .en, .preset, .presethi, .sync, .gate, .band, .trim, .nsel, .offset,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  always #5 refclk = ~refclk;

  // divider stand-in, held while sync is high
  initial #3 forever #5 div_free = ~div_free;
  assign div = div_free && !sync;

  // unknown outputs, each bit counted once
  logic [OutputBits-1:0] outputs, unknown_seen = '0;
  logic checking = 1'b0;

  assign outputs = {en, preset, presethi, sync, gate, band, trim, nsel, offset,
                    prdata, pready, pslverr};

  always @(negedge refclk) begin
    if (checking) begin
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          if (!unknown_seen[i]) begin
            $display("unknown output bit %0d at %0t ns", i, $time);
          end
          unknown_seen[i] = 1'b1;
        end
      end
    end
  end

  task automatic bus_read(input logic [2:0] address);
    @(posedge refclk);
    #1 psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(posedge refclk);
    #1 penable = 1'b1;
    @(posedge refclk);
    #1 psel = 1'b0; penable = 1'b0;
  endtask

  task automatic bus_write(input logic [2:0] address, input logic [15:0] data);
    @(posedge refclk);
    #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge refclk);
    #1 penable = 1'b1;
    @(posedge refclk);
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  int unknowns;

  initial begin
    #23 rst_n = 1'b0;
    #1 checking = 1'b1;
    #59 rst_n = 1'b1;

    for (int address = 0; address < 8; address++) begin
      bus_read(3'(address));
    end

    // run the sequence on fixed counts while reading every register
    bus_write(3'd0, 16'h003d);
    bus_write(3'd4, 16'hffff);
    for (int cycle = 0; cycle < RunCycles; cycle += 3) begin
      bus_read(3'(cycle / 3));
    end
    bus_write(3'd0, 16'h0000);
    repeat (4) bus_read(3'd4);

    unknowns = 0;
    for (int i = 0; i < OutputBits; i++) begin
      unknowns += int'(unknown_seen[i]);
    end
    $display("state at end %0d", dut.state_q);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
