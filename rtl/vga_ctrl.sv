// Gain-tap selection and refresh enable of the amplifier, clocked by phi1.
module vga_ctrl (
    input  logic phi1,
    input  logic rst_n,
    input  logic g1,
    input  logic g0,
    input  logic hold,
    output logic tap3,
    output logic tap2,
    output logic tap1,
    output logic tap0,
    output logic \ref   // escaped, since ref is a SystemVerilog keyword
);

  // CLOCK BUFFER
  // phi1 reaches this block with 20 ns edges, slow enough for data to race
  // through the kit's flops on the falling edge, so one kit buffer sharpens it.
  logic clock;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__clkbuf_1 clock_buffer (.A(phi1), .X(clock));
`else
  assign clock = phi1;
`endif

  // SYNCHRONISERS
  logic [1:0] gain_meta, gain_sync, gain_last;
  logic       hold_meta, hold_sync;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      gain_meta <= 2'b00;
      gain_sync <= 2'b00;
      gain_last <= 2'b00;
      hold_meta <= 1'b0;
      hold_sync <= 1'b0;
    end else begin
      gain_meta <= {g1, g0};
      gain_sync <= gain_meta;
      gain_last <= gain_sync;
      hold_meta <= hold;
      hold_sync <= hold_meta;
    end
  end

  // CODE AND TAPS
  // A code is taken only after two equal synchronised samples, so bits that
  // cross a phi1 edge a period apart never reach the taps as a third code.
  logic [1:0] code;
  logic [3:0] tap;
  logic       accept;

  assign accept = (gain_sync == gain_last) && (gain_sync != code);

  // The new tap closes one period before the old one opens, so vg is never left open.
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      code <= 2'b00;
      tap  <= 4'b0001;
    end else if (accept) begin
      code <= gain_sync;
      tap  <= (4'b0001 << code) | (4'b0001 << gain_sync);
    end else begin
      tap  <= 4'b0001 << code;
    end
  end

  // OUTPUTS
  assign {tap3, tap2, tap1, tap0} = tap;
  assign \ref = !hold_sync;

endmodule
