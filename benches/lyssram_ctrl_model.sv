`timescale 1ns / 1ps

// reference model of the controller, kept apart from the register-transfer design
// The bench calls the tasks at the clock edges and on each change of RST_N, in
// the order in which they happen, and compares the outputs with expect_*.
module lyssram_ctrl_model;

  int edges_released;
  bit took_access, took_read, took_write;
  bit clock_high;
  bit [3:0] address;
  bit [15:0] data;

  // power-up; the address and data are not compared before the first edge
  task automatic power_up;
    edges_released = 0;
    clock_high = 0;
    took_access = 0;
    took_read = 0;
    took_write = 0;
  endtask

  // rising edge, inputs as they stood before it
  task automatic rise(input bit reset_n, input bit select, input bit write_enable,
                      input bit [3:0] a, input bit [15:0] d);
    bit granted;

    granted = select && edges_released >= 2;
    took_access = granted;
    took_read = granted && !write_enable;
    took_write = granted && write_enable;

    if (reset_n) begin
      if (edges_released < 2) edges_released++;
      if (select) address = a;
      if (select && write_enable) data = d;
    end else begin
      edges_released = 0;
      address = '0;
      data = '0;
    end
    clock_high = 1;
  endtask

  // falling edge
  task automatic fall;
    clock_high = 0;
  endtask

  // reset asserted or released between edges
  // A reset stops the next access at once, but the address and data clear only
  // on the next rising edge, so a row still closing after the falling edge stays put.
  task automatic reset_change(input bit reset_n);
    if (!reset_n) edges_released = 0;
  endtask

  function automatic bit expect_pch_n();
    return clock_high && took_access;
  endfunction

  function automatic bit expect_wlen();
    return clock_high && took_access;
  endfunction

  function automatic bit expect_sense();
    return clock_high && took_read;
  endfunction

  function automatic bit expect_wren();
    return clock_high && took_write;
  endfunction

endmodule
