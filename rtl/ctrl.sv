`timescale 1ns / 1ps

module ctrl (
    input  logic clk_bb,
    input  logic enable,
    input  logic data,
    input  logic range_pin,
    output logic sel,
    output logic clamp,
    output logic run,
    output logic range_q,
    output logic ready
);

  localparam logic [1:0] CLAMP_PERIODS = 2'd2;
  localparam logic [1:0] SETTLE_PERIODS = 2'd3;

  logic [1:0] reset_sync;
  logic [1:0] data_sync;
  logic [1:0] range_sync;
  logic       range_last;
  logic [1:0] periods;
  logic       resetn;
  logic       range_change;
  logic       opening;

  // range synchroniser, never reset: it runs while enable is low, so range_q equals the pin at release
  always_ff @(posedge clk_bb) begin
    range_sync <= {range_sync[0], range_pin};
    range_last <= range_sync[1];
  end

  // range_q is a second stage beside range_sync[1] that loads only while the clamp stays closed across
  // the edge, so a change seen while running drops run and ready before the banks and the bias move
  always_ff @(posedge clk_bb)
    if (clamp && !opening) range_q <= range_sync[0];

  // restart while range_q lags the pin, and for one more edge after the pin moved
  assign range_change = (range_sync[1] ^ range_q) | (range_sync[1] ^ range_last);
  assign opening = resetn && !run && !range_change && periods == CLAMP_PERIODS - 2'd1;

  // reset synchroniser
  always_ff @(posedge clk_bb or negedge enable)
    if (!enable) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign resetn = reset_sync[1];

  // data synchroniser and q sign
  always_ff @(posedge clk_bb or negedge resetn)
    if (!resetn) begin
      data_sync <= 2'b00;
      sel <= 1'b0;
    end else begin
      data_sync <= {data_sync[0], data};
      sel <= data_sync[1];
    end

  // clamp, run and ready sequence: run and ready are the state bits, so no output can glitch
  always_ff @(posedge clk_bb or negedge resetn)
    if (!resetn) begin
      run <= 1'b0;
      ready <= 1'b0;
      periods <= 2'd0;
    end else if (range_change) begin
      run <= 1'b0;
      ready <= 1'b0;
      periods <= 2'd0;
    end else if (!run) begin
      if (periods == CLAMP_PERIODS - 2'd1) begin
        run <= 1'b1;
        periods <= 2'd0;
      end else periods <= periods + 2'd1;
    end else if (!ready) begin
      if (periods == SETTLE_PERIODS - 2'd1) begin
        ready <= 1'b1;
        periods <= 2'd0;
      end else periods <= periods + 2'd1;
    end

  assign clamp = !run;

endmodule
