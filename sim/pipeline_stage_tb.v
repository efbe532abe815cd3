// ---------------------------------------------------------------------------
// sim/pipeline_stage_tb.v  --  handshake environment of the stdRS controller
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module pipeline_stage_tb;

  // run limits
  localparam integer CYCLES      = 20;
  localparam integer TIME_LIMIT  = 2000;    // ns
  localparam integer RESET_TIME  = 10;      // ns with RST high
  localparam integer RESET_GAP   = 1;       // ns from RST_T low to RST_F high
  localparam integer SETTLE_TIME = 20;      // ns at home before the end line

  // environment delays in ps, drawn per event
  localparam integer DELAY_MIN   = 50;
  localparam integer DELAY_MAX   = 3000;

  // Directed run: each response waits until the controller has finished the
  // events that the paper's order puts first, with gates of up to 0.5 ns.
  localparam integer SPACER      = 100;     // ps
  localparam integer RI_RISE     = 10000;   // after Ao-, past Ai- csc1+ csc0+
  localparam integer RI_FALL     = 10000;   // after Ao+, past csc0- Ai+ csc1- Ro-
  localparam integer AI_RISE     = 6000;    // after Ro+, past Ao+ csc0-
  localparam integer AI_FALL     = 9000;    // after Ro-, past Ri- Ao-

  reg  Ri_T = 1'b0, Ri_F = 1'b1, Ai_T = 1'b0, Ai_F = 1'b1, RST_T = 1'b1, RST_F = 1'b0;
  wire Ro_T, Ro_F, Ao_T, Ao_F;

  pipeline_stage_stdrs controller (
    .Ri_T(Ri_T), .Ri_F(Ri_F), .Ai_T(Ai_T), .Ai_F(Ai_F), .RST_T(RST_T), .RST_F(RST_F),
    .Ro_T(Ro_T), .Ro_F(Ro_F), .Ao_T(Ao_T), .Ao_F(Ao_F)
  );

  // ---------------------------------------------------------------- trace
  integer       trace;
  reg           tracing  = 1'b0;
  reg [8*256:1] trace_name;

  pair_probe #("RST")  rst_probe  (RST_T, RST_F);
  pair_probe #("Ri")   ri_probe   (Ri_T, Ri_F);
  pair_probe #("Ai")   ai_probe   (Ai_T, Ai_F);
  pair_probe #("Ro")   ro_probe   (Ro_T, Ro_F);
  pair_probe #("Ao")   ao_probe   (Ao_T, Ao_F);
  pair_probe #("csc0") csc0_probe (controller.csc0_T, controller.csc0_F);
  pair_probe #("csc1") csc1_probe (controller.csc1_T, controller.csc1_F);

  // S and R of each latch high together, an input its models call illegal
  latch_probe #("Ro")   ro_latch_probe   (controller.Ro_latch.S, controller.Ro_latch.R);
  latch_probe #("Ao")   ao_latch_probe   (controller.Ao_latch.S, controller.Ao_latch.R);
  latch_probe #("csc0") csc0_latch_probe (controller.csc0_latch.S, controller.csc0_latch.R);
  latch_probe #("csc1") csc1_latch_probe (controller.csc1_latch.S, controller.csc1_latch.R);

  // ---------------------------------------------------------------- run set-up
  integer seed, left_seed, right_seed;
  reg     directed;
  integer cycles   = 0;
  reg     released = 1'b0;

  initial begin
    if (!$value$plusargs("trace=%s", trace_name))
      trace_name = "icarus.trace";
    trace = $fopen(trace_name, "w");
    if (trace == 0) begin
      $display("error: cannot open the trace file %0s", trace_name);
      $finish;
    end

    directed = $test$plusargs("directed");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    left_seed  = 2 * seed;
    right_seed = 2 * seed + 1;

    $timeformat(-12, 0, "", 0);
    if (directed)
      $fdisplay(trace, "run directed");
    else
      $fdisplay(trace, "run seed %0d", seed);

    // Probes start only now, in the non-blocking region of time 0, so
    // that every one of them is waiting when the file is open.
    tracing <= 1'b1;
  end

  // reset, then release through the spacer
  initial begin
    #(RESET_TIME) RST_T = 1'b0;
    #(RESET_GAP)  RST_F = 1'b1;
    released = 1'b1;
  end

  // ---------------------------------------------------------------- delays
  `define DRAWN(state) (DELAY_MIN + $urandom(state) % (DELAY_MAX - DELAY_MIN + 1))

  // Each pair leaves its code word, rests in the spacer, then takes the new one.
  task move_ri;
    input   value;
    input integer delay, spacer;
    begin
      #(delay / 1000.0)  if (value) Ri_F = 1'b0; else Ri_T = 1'b0;
      #(spacer / 1000.0) if (value) Ri_T = 1'b1; else Ri_F = 1'b1;
    end
  endtask

  task move_ai;
    input   value;
    input integer delay, spacer;
    begin
      #(delay / 1000.0)  if (value) Ai_F = 1'b0; else Ai_T = 1'b0;
      #(spacer / 1000.0) if (value) Ai_T = 1'b1; else Ai_F = 1'b1;
    end
  endtask

  // ---------------------------------------------------------------- left handshake
  // Ri+ once Ao is 0, Ri- once Ao is 1, for CYCLES transfers
  initial begin : left
    wait (released);
    repeat (CYCLES) begin
      wait (Ao_T === 1'b0 && Ao_F === 1'b1);
      move_ri(1'b1, directed ? RI_RISE : `DRAWN(left_seed),
              directed ? SPACER : `DRAWN(left_seed));

      wait (Ao_T === 1'b1 && Ao_F === 1'b0);
      move_ri(1'b0, directed ? RI_FALL : `DRAWN(left_seed),
              directed ? SPACER : `DRAWN(left_seed));
      cycles = cycles + 1;
    end
  end

  // ---------------------------------------------------------------- right handshake
  // Ai+ once Ro is 1, Ai- once Ro is 0
  initial begin : right
    wait (released);
    forever begin
      wait (Ro_T === 1'b1 && Ro_F === 1'b0);
      move_ai(1'b1, directed ? AI_RISE : `DRAWN(right_seed),
              directed ? SPACER : `DRAWN(right_seed));

      wait (Ro_T === 1'b0 && Ro_F === 1'b1);
      move_ai(1'b0, directed ? AI_FALL : `DRAWN(right_seed),
              directed ? SPACER : `DRAWN(right_seed));
    end
  end

  // ---------------------------------------------------------------- end of run
  // The controller is home when every pair holds the code of the initial state.
  wire home = {Ri_T, Ri_F, Ai_T, Ai_F, Ro_T, Ro_F, Ao_T, Ao_F} === 8'b01010101 &&
              {controller.csc0_T, controller.csc0_F, controller.csc1_T, controller.csc1_F} === 4'b1010;

  initial begin
    wait (cycles == CYCLES);
    wait (home);
    #(SETTLE_TIME);
    $fdisplay(trace, "end %0d cycles", cycles);
    $fclose(trace);
    $display("end %0d cycles at %0t ps", cycles, $realtime);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fdisplay(trace, "error time limit of %0d ns reached after %0d cycles", TIME_LIMIT, cycles);
    $fclose(trace);
    $display("error time limit of %0d ns reached after %0d cycles", TIME_LIMIT, cycles);
    $finish;
  end

endmodule


// ---------------------------------------------------------------- pair probe
// One trace line per change of a rail pair, with the time in ps and both rails
module pair_probe (T, F);
  parameter NAME = "";
  input T, F;

  reg [1:0] seen;
  reg       started = 1'b0;

  always @(T or F or pipeline_stage_tb.tracing)
    if (pipeline_stage_tb.tracing && (!started || {T, F} !== seen)) begin
      started = 1'b1;
      seen    = {T, F};
      $fdisplay(pipeline_stage_tb.trace, "%0t %0s %b %b", $realtime, NAME, T, F);
    end
endmodule


// ---------------------------------------------------------------- latch probe
// One trace line when S and R of a latch stop being high together, with the
// time in ps and the length of the overlap in ps. The latch model turns the
// overlap into X only when it outlasts the model's path delay, so the pairs
// alone do not show it.
module latch_probe (S, R);
  parameter NAME = "";
  input S, R;

  reg      both = 1'b0;
  realtime start;

  always @(S or R)
    if (pipeline_stage_tb.tracing) begin
      if (S === 1'b1 && R === 1'b1 && !both) begin
        both  = 1'b1;
        start = $realtime;
      end else if (both && !(S === 1'b1 && R === 1'b1)) begin
        both = 1'b0;
        $fdisplay(pipeline_stage_tb.trace, "%0t overlap %0s %0t", $realtime, NAME, $realtime - start);
      end
    end
endmodule
