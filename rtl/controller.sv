// Quench controller
`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rstn,
    input  logic       sbb,
    input  logic       det,
    input  logic       tq,
    input  logic       trim,
    output logic       en_bias,
    output logic       en_div,
    output logic       clr,
    output logic       sustain,
    output logic [1:0] state
);

  localparam logic [1:0] LISTEN = 2'd0;
  localparam logic [1:0] SAMPLE = 2'd1;
  localparam logic [1:0] QUENCH = 2'd2;
  localparam logic [1:0] ERROR  = 2'd3;

  localparam int ListenClocks = 16;
  localparam int StartClocks  = 16;

  logic       sbb_reg, sbb_last;
  logic       det_meta, det_sync, det_last;
  logic       tq_meta, tq_sync;
  logic [4:0] phase;
  logic       phase_valid;
  logic [3:0] listen_count;
  logic [4:0] start_count;
  logic [1:0] next_state;

  logic sbb_rise, det_rise, boundary, listen_timeout;

  // Edges, bit boundary and detection timeout
  assign sbb_rise       = sbb_reg & ~sbb_last;
  assign det_rise       = det_sync & ~det_last;
  assign boundary       = (phase == 5'd31);
  assign listen_timeout = (listen_count == 4'(ListenClocks - 1));

  // Register sBB once and synchronize DET and TQ
  // sbb_reg and sbb_last reset to 1, so a release in mid-bit with sBB high
  // shows no rising edge and the phase stays invalid until a real one.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      sbb_reg  <= 1'b1;
      sbb_last <= 1'b1;
      det_meta <= 1'b0;
      det_sync <= 1'b0;
      det_last <= 1'b0;
      tq_meta  <= 1'b0;
      tq_sync  <= 1'b0;
    end else begin
      sbb_reg  <= sbb;
      sbb_last <= sbb_reg;
      det_meta <= det;
      det_sync <= det_meta;
      det_last <= det_sync;
      tq_meta  <= tq;
      tq_sync  <= tq_meta;
    end
  end

  // Count the bit phase from each rising edge of sBBr
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      phase       <= 5'd0;
      phase_valid <= 1'b0;
    end else if (sbb_rise) begin
      phase       <= 5'd1;
      phase_valid <= 1'b1;
    end else begin
      phase <= phase + 5'd1;
    end
  end

  // Count clocks in LISTEN with sBBr high
  // TRIM holds the count at zero, so the timeout runs its full 16 clocks after TRIM is released.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) listen_count <= 4'd0;
    else if (!trim && state == LISTEN && sbb_reg && !det_rise) listen_count <= listen_count + 4'd1;
    else listen_count <= 4'd0;
  end

  // Count clocks of a start under TRIM
  // The count saturates, so SUSTAIN stays high for as long as TRIM and sBBr are.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) start_count <= 5'd0;
    else if (!trim || !sbb_reg) start_count <= 5'd0;
    else if (start_count != 5'(StartClocks)) start_count <= start_count + 5'd1;
  end

  // Next state
  always_comb begin
    next_state = state;
    if (trim) begin
      next_state = LISTEN;
    end else begin
      case (state)
        LISTEN:
          if (sbb_reg && det_rise) next_state = SAMPLE;
          else if (sbb_reg && listen_timeout) next_state = ERROR;
        SAMPLE:
          if (tq_sync) next_state = QUENCH;
          else if (!sbb_reg || boundary) next_state = ERROR;
        QUENCH:
          if (!tq_sync && (boundary || !sbb_reg)) next_state = LISTEN;
          else if (tq_sync && boundary && sbb_reg) next_state = ERROR;
        default:
          if (!sbb_reg || (boundary && phase_valid)) next_state = LISTEN;
      endcase
    end
  end

  // Load state and outputs from the next state
  // CLR in LISTEN follows the value that sBBr takes on this edge (sbb),
  // so it drops on the same edge as the state.
  // Under TRIM the tails start at the start current and run at the sustain current from the
  // 16th clock after sBBr rises, so the carrier is trimmed at the current that sends it.
  // SUSTAIN also needs sBBr high, because the count keeps its old value on the clock after
  // sBBr falls and would raise SUSTAIN at once if sBB came back after a single clock.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state   <= ERROR;
      en_bias <= 1'b0;
      en_div  <= 1'b0;
      clr     <= 1'b1;
      sustain <= 1'b0;
    end else begin
      state <= next_state;
      if (trim) begin
        en_bias <= 1'b1;
        en_div  <= 1'b1;
        clr     <= 1'b1;
        sustain <= sbb && sbb_reg && start_count >= 5'(StartClocks - 1);
      end else begin
        sustain <= (next_state == SAMPLE);
        case (next_state)
          LISTEN: begin
            en_bias <= 1'b1;
            en_div  <= 1'b0;
            clr     <= ~sbb;
          end
          SAMPLE: begin
            en_bias <= 1'b1;
            en_div  <= 1'b1;
            clr     <= 1'b0;
          end
          QUENCH: begin
            en_bias <= 1'b0;
            en_div  <= 1'b0;
            clr     <= ~tq_meta;
          end
          default: begin
            en_bias <= 1'b0;
            en_div  <= 1'b0;
            clr     <= 1'b1;
          end
        endcase
      end
    end
  end

endmodule
