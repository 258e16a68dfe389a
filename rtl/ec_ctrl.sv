module ec_ctrl (
  input  logic       clk,
  input  logic       pd,
  input  logic       comp,
  output logic       park,
  output logic       acq,
  output logic       cal,
  output logic [5:0] trim,
  output logic       done
);

  typedef enum logic [2:0] {
    POWER_DOWN = 3'd0,
    BIAS       = 3'd1,
    ACQUIRE    = 3'd2,
    SEARCH     = 3'd3,
    SETTLE     = 3'd4,
    RUN        = 3'd5
  } sequence_state;

  // lengths in clk cycles
  localparam logic [6:0] BIAS_CYCLES    = 7'd20;
  localparam logic [6:0] ACQUIRE_CYCLES = 7'd75;
  localparam logic [6:0] ACQUIRE_FAST   = 7'd50;
  localparam logic [6:0] SEARCH_CYCLES  = 7'd48;
  localparam logic [6:0] SETTLE_CYCLES  = 7'd35;
  localparam logic [5:0] MID_SCALE      = 6'b100000;

  // power-down release
  // pd is released asynchronously; the sequence leaves POWER_DOWN only two flops
  // later, so every other flop holds its reset value at the releasing edge.
  logic wake_meta, wake;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      wake_meta <= 1'b0;
      wake      <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      wake      <= wake_meta;
    end
  end

  // comparator synchroniser
  logic comp_meta, comp_sync;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
    end else begin
      comp_meta <= comp;
      comp_sync <= comp_meta;
    end
  end

  sequence_state state, state_next;
  logic [6:0] count, count_next;
  logic [2:0] votes, votes_next;
  logic [5:0] code, code_next;

  // search slot: 8 cycles a decision, most significant bit first
  logic [2:0] slot, cycle;
  logic [5:0] bit_mask;
  logic [2:0] vote_total;
  logic       decision;

  assign slot       = count[5:3];
  assign cycle      = count[2:0];
  assign bit_mask   = MID_SCALE >> slot;
  assign vote_total = votes + {2'b00, comp_sync};

  // comp_sync in cycle c shows comp as captured at cycle c - 1 of the slot, so the
  // single sample (cycle 7) sees comp 600 ns after the trial code and the five votes
  // (cycles 3 to 7) see it 200 to 600 ns after; one unsettled first vote is outvoted.
  assign decision = (slot < 3'd3) ? comp_sync : (vote_total >= 3'd3);

  always_comb begin
    state_next = state;
    count_next = count + 7'd1;
    votes_next = votes;
    code_next  = code;
    case (state)
      POWER_DOWN: begin
        count_next = '0;
        if (wake) state_next = BIAS;
      end
      BIAS: begin
        if (count == BIAS_CYCLES - 7'd1) begin
          state_next = ACQUIRE;
          count_next = '0;
        end
      end
      ACQUIRE: begin
        if (count == ACQUIRE_CYCLES - 7'd1) begin
          state_next = SEARCH;
          count_next = '0;
          votes_next = '0;
          code_next  = MID_SCALE;
        end
      end
      SEARCH: begin
        if (cycle >= 3'd3) votes_next = vote_total;
        if (cycle == 3'd7) begin
          // comp = 1: the trip is still below the input, so keep the bit
          votes_next = '0;
          code_next  = (decision ? code : (code & ~bit_mask)) | (bit_mask >> 1);
          if (count == SEARCH_CYCLES - 7'd1) begin
            state_next = SETTLE;
            count_next = '0;
          end
        end
      end
      SETTLE: begin
        if (count == SETTLE_CYCLES - 7'd1) begin
          state_next = RUN;
          count_next = '0;
        end
      end
      RUN: begin
        count_next = count;
      end
      default: begin
        state_next = POWER_DOWN;
        count_next = '0;
      end
    endcase
  end

  // state and registered outputs
  // trim rests at mid-scale from power-down until the search starts.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state <= POWER_DOWN;
      count <= '0;
      votes <= '0;
      code  <= MID_SCALE;
      park  <= 1'b1;
      acq   <= 1'b0;
      cal   <= 1'b0;
      done  <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      votes <= votes_next;
      code  <= code_next;
      park  <= (state_next == POWER_DOWN) || (state_next == BIAS);
      acq   <= (state_next == ACQUIRE) && (count_next < ACQUIRE_FAST);
      cal   <= (state_next == BIAS) || (state_next == ACQUIRE) || (state_next == SEARCH);
      done  <= (state_next == RUN);
    end
  end

  assign trim = code;

endmodule
