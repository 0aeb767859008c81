`timescale 1ns / 1fs

// The loop as the bring-up code sees it: the RTL top pilotspread_logic closed around
// the real-number analog cells, with the register bus at the ports. The tasks below
// give a bench one-call register access on the reference clock.

module pll_model (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [2:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        clk_div
);

  logic       wide, tune_low, tune_high;
  logic       en, en_detect, hold;
  logic [1:0] vsel;
  logic [3:0] band, p, r;
  logic [4:0] trim;

  pilotspread_logic logic_top (
      .clk_ref, .rst_n, .clk_div, .wide, .tune_low, .tune_high,
      .bus_write, .bus_read, .bus_addr, .bus_wdata, .bus_rdata,
      .en, .en_detect, .hold, .vsel, .band, .trim, .p, .r,
      .lock, .cal_done, .cal_fail);

  pll_analog analog (
      .clk_ref, .en, .en_detect, .hold, .vsel, .band, .trim, .p, .r,
      .clk_div, .wide, .tune_low, .tune_high);

endmodule
