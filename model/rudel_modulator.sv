// RUDEL modulator model

module rudel_modulator #(
  parameter int SUBSTEPS = 64,
  parameter int FLICKER_POLES = 24
) (
  input  logic        clk,
  input  logic        load,

  // block parameters, SI units
  input  real         fs_hz,
  input  real         vref_v,
  input  real         cint_f,
  input  real         cp_f,
  input  real         rdac1_ohm,
  input  real         r2_ohm,
  input  real         c2_f,
  input  real         cp2_f,
  input  real         rdac2_ohm,
  input  real         dac2_arm_ohm,
  input  real         rres_ohm,
  input  real         ota1_gain,
  input  real         ota1_ugf_hz,
  input  real         ota1_offset_v,
  input  real         ota2_gain,
  input  real         ota2_ugf_hz,
  input  real         ota2_offset_v,
  input  real         comp_offset_v,
  input  real         comp_memory_v,
  input  real         dac1_sink_a,
  input  real         dac1_source_a,
  input  real         dac1_delay_sink_s,
  input  real         dac1_delay_source_s,
  input  real         dac2_delay_s,
  input  real         dac1_array_delay_s,
  input  real         noise_white_a2hz,
  input  real         noise_flicker_a2,

  // run settings, taken at load
  input  logic        noise_enable,
  input  logic [63:0] seed,
  input  int          record_clocks,
  input  real         start_x1_v,
  input  real         start_ota1_input_v,
  input  real         start_x2_v,
  input  real         start_ota2_input_v,
  input  logic        start_bit,

  // one clock
  input  real         current_a,
  output logic        bit_out,
  output real         x1_v,
  output real         x2_v,
  output real         ota1_input_v,
  output real         ota2_input_v
);

  localparam real PI = 3.14159265358979323846;

  // state and input indices
  localparam int STATES = 4;
  localparam int X1 = 0;
  localparam int INPUT1 = 1;
  localparam int X2 = 2;
  localparam int INPUT2 = 3;
  localparam int INPUTS = 4;
  localparam int IIN = 0;
  localparam int IDAC2 = 1;
  localparam int OFFSET1 = 2;
  localparam int OFFSET2 = 3;
  localparam int ORDER = STATES + INPUTS;

  // loop coefficients
  real period;
  real step;
  real omega1;
  real omega2;
  real tau1;
  real tau2;
  real rdac2_output;
  real resonator_conductance;

  // exact sub-step map, state = phi state + gamma input
  real phi [STATES][STATES];
  real gamma [STATES][INPUTS];
  real state [STATES];
  logic previous;

  // noise sources
  logic [63:0] random_state;
  int poles;
  real white_sigma;
  real flicker_sigma;
  real flicker_pole [FLICKER_POLES];
  real flicker [FLICKER_POLES];

  // Loop equations
  // Each OTA is a single-pole voltage amplifier, x = A (input - offset) at DC
  // with unity gain at its UGF. input1 is v(iin) - v(idum) and input2 the
  // same across OTA2's summing nodes. idum is held near vcm by the dummy
  // array, so the conductance on OTA1's input is DAC1's.
  function automatic void slope(input real x [STATES], input real u [INPUTS],
                                output real rate [STATES]);
    // OTA outputs
    rate[X1] = omega1 * (x[INPUT1] - u[OFFSET1]) - x[X1] / tau1;
    rate[X2] = omega2 * (x[INPUT2] - u[OFFSET2]) - x[X2] / tau2;

    // iin: the input, DAC1 and the resonator charge Cint and cp
    rate[INPUT1] = (u[IIN] - x[INPUT1] / rdac1_ohm - x[X2] * resonator_conductance
                    - cint_f * rate[X1]) / (cint_f + cp_f);

    // OTA2's summing nodes: R2 from x1 and DAC2 charge C2 and cp2
    rate[INPUT2] = ((x[X1] - x[INPUT2]) / r2_ohm - x[INPUT2] / rdac2_output + u[IDAC2]
                    - c2_f * rate[X2]) / (c2_f + cp2_f);
  endfunction

  // Matrix exponential
  // Scale to a norm below 0.5, sum the Taylor series, square back.
  function automatic void exponential(input real a [ORDER][ORDER], output real e [ORDER][ORDER]);
    real term [ORDER][ORDER];
    real next [ORDER][ORDER];
    real norm;
    real row_sum;
    real scale;
    int squarings;

    norm = 0.0;
    for (int i = 0; i < ORDER; i++) begin
      row_sum = 0.0;
      for (int j = 0; j < ORDER; j++) row_sum += (a[i][j] < 0.0) ? -a[i][j] : a[i][j];
      if (row_sum > norm) norm = row_sum;
    end
    if (!(norm < 1.0e100)) $fatal(1, "the loop equations are not finite");
    squarings = 0;
    scale = 1.0;
    while (norm * scale > 0.5) begin
      scale /= 2.0;
      squarings++;
    end

    for (int i = 0; i < ORDER; i++)
      for (int j = 0; j < ORDER; j++) begin
        a[i][j] *= scale;
        e[i][j] = (i == j) ? 1.0 : 0.0;
        term[i][j] = e[i][j];
      end
    for (int k = 1; k <= 20; k++) begin
      for (int i = 0; i < ORDER; i++)
        for (int j = 0; j < ORDER; j++) begin
          next[i][j] = 0.0;
          for (int m = 0; m < ORDER; m++) next[i][j] += term[i][m] * a[m][j];
          next[i][j] /= real'(k);
        end
      term = next;
      for (int i = 0; i < ORDER; i++)
        for (int j = 0; j < ORDER; j++) e[i][j] += term[i][j];
    end

    repeat (squarings) begin
      for (int i = 0; i < ORDER; i++)
        for (int j = 0; j < ORDER; j++) begin
          next[i][j] = 0.0;
          for (int m = 0; m < ORDER; m++) next[i][j] += e[i][m] * e[m][j];
        end
      e = next;
    end
  endfunction

  // Uniform and Gaussian draws, splitmix64
  function automatic real uniform();
    logic [63:0] z;
    random_state += 64'h9e3779b97f4a7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // Part of a sub-step that lies after an edge
  function automatic real after(input real edge_time, input real begin_time);
    real part;
    part = (begin_time + step - edge_time) / step;
    return (part < 0.0) ? 0.0 : (part > 1.0) ? 1.0 : part;
  endfunction

  // DAC1's currents are taken with iin at idum's level, so OTA1's offset
  // adds its own current through input1.
  function automatic real dac1_current(input logic decision);
    return decision ? -dac1_sink_a : dac1_source_a;
  endfunction

  // DAC2 drives dac and dacb between 0 and vref
  function automatic real dac2_current(input logic decision);
    return decision ? -vref_v / rdac2_ohm : vref_v / rdac2_ohm;
  endfunction

  // Check the parameters
  task automatic check();
    if (!(fs_hz > 0.0 && vref_v > 0.0 && cint_f > 0.0 && c2_f > 0.0))
      $fatal(1, "fs_hz, vref_v, cint_f and c2_f must be positive");
    if (!(cp_f >= 0.0 && cp2_f >= 0.0)) $fatal(1, "cp_f and cp2_f must not be negative");
    if (!(rdac1_ohm > 0.0 && r2_ohm > 0.0 && rdac2_ohm > 0.0 && dac2_arm_ohm > 0.0
          && rres_ohm > 0.0))
      $fatal(1, "every resistance must be positive");
    if (!(rdac2_ohm > 2.0 * dac2_arm_ohm))
      $fatal(1, "rdac2_ohm %g must exceed the two T-network arms of %g", rdac2_ohm, dac2_arm_ohm);
    if (!(ota1_gain > 0.0 && ota1_ugf_hz > 0.0 && ota2_gain > 0.0 && ota2_ugf_hz > 0.0))
      $fatal(1, "OTA gains and UGFs must be positive");
    if (!(dac1_sink_a > 0.0 && dac1_source_a > 0.0)) $fatal(1, "DAC1 currents must be positive");
    if (!(dac1_delay_sink_s >= 0.0 && dac1_delay_source_s >= 0.0 && dac2_delay_s >= 0.0
          && dac1_array_delay_s >= 0.0))
      $fatal(1, "delays must not be negative");
    if (!(dac1_delay_sink_s + dac2_delay_s < 1.0 / fs_hz
          && dac1_delay_source_s + dac2_delay_s < 1.0 / fs_hz
          && dac1_delay_sink_s + dac1_array_delay_s < 1.0 / fs_hz
          && dac1_delay_source_s + dac1_array_delay_s < 1.0 / fs_hz))
      $fatal(1, "DAC edges must fall within the clock that decides them");
    if (!(noise_white_a2hz >= 0.0 && noise_flicker_a2 >= 0.0))
      $fatal(1, "noise densities must not be negative");
    if (record_clocks <= 0) $fatal(1, "record_clocks must be positive");
  endtask

  // Build the sub-step map from the loop equations
  task automatic build();
    real generator [ORDER][ORDER];
    real map [ORDER][ORDER];
    real x [STATES];
    real u [INPUTS];
    real rate [STATES];
    real shunt;

    period = 1.0 / fs_hz;
    step = period / SUBSTEPS;
    omega1 = 2.0 * PI * ota1_ugf_hz;
    omega2 = 2.0 * PI * ota2_ugf_hz;
    tau1 = ota1_gain / omega1;
    tau2 = ota2_gain / omega2;

    // Take DAC2's output resistance from its T-network with the dac end held
    shunt = dac2_arm_ohm * dac2_arm_ohm / (rdac2_ohm - 2.0 * dac2_arm_ohm);
    rdac2_output = dac2_arm_ohm + dac2_arm_ohm * shunt / (dac2_arm_ohm + shunt);

    // The two T-networks feed -x2/2 into iin and +x2/2 into idum, each through rres
    resonator_conductance = 1.0 / rres_ohm;

    // Read the generator column by column from the equations
    for (int i = 0; i < ORDER; i++)
      for (int j = 0; j < ORDER; j++) generator[i][j] = 0.0;
    for (int j = 0; j < ORDER; j++) begin
      for (int m = 0; m < STATES; m++) x[m] = (m == j) ? 1.0 : 0.0;
      for (int m = 0; m < INPUTS; m++) u[m] = (m + STATES == j) ? 1.0 : 0.0;
      slope(x, u, rate);
      for (int i = 0; i < STATES; i++) generator[i][j] = step * rate[i];
    end

    // Hold the inputs over a sub-step
    // The exponential of the generator with the inputs appended as constant
    // states gives phi and gamma exactly, however stiff the OTAs make it.
    exponential(generator, map);
    for (int i = 0; i < STATES; i++) begin
      for (int j = 0; j < STATES; j++) phi[i][j] = map[i][j];
      for (int j = 0; j < INPUTS; j++) gamma[i][j] = map[i][STATES + j];
    end
  endtask

  // Size the noise for the record
  // White noise is held a clock. Flicker noise is a sum of first-order
  // low-pass sources two a decade, from a decade below the record's lowest
  // bin up to fs/20, each with power K ln(sqrt 10). The sources left out
  // above that add a nearly white 2K/(pi f_edge) in the band, where f_edge
  // lies a quarter decade above the top pole, so the white part takes it.
  task automatic start_noise();
    real pole;
    real band_edge;
    random_state = seed;
    poles = 0;
    pole = fs_hz / (10.0 * real'(record_clocks));
    band_edge = pole;
    while (pole <= fs_hz / 20.0) begin
      if (poles == FLICKER_POLES)
        $fatal(1, "a record of %0d clocks needs more flicker poles", record_clocks);
      flicker_pole[poles] = $exp(-2.0 * PI * pole * period);
      band_edge = pole * $pow(10.0, 0.25);
      poles++;
      pole *= $sqrt(10.0);
    end
    white_sigma = $sqrt((noise_white_a2hz + 2.0 * noise_flicker_a2 / (PI * band_edge))
                        * fs_hz / 2.0);
    flicker_sigma = $sqrt(noise_flicker_a2 * $ln(10.0) / 2.0);
    for (int j = 0; j < poles; j++) flicker[j] = flicker_sigma * gaussian();
  endtask

  function automatic real noise();
    real sum;
    sum = white_sigma * gaussian();
    for (int j = 0; j < poles; j++) begin
      sum += flicker[j];
      flicker[j] = flicker_pole[j] * flicker[j]
                   + $sqrt(1.0 - flicker_pole[j] * flicker_pole[j]) * flicker_sigma * gaussian();
    end
    return sum;
  endfunction

  // Take the start state
  task automatic initialise();
    check();
    build();
    if (noise_enable) start_noise();
    state[X1] = start_x1_v;
    state[INPUT1] = start_ota1_input_v;
    state[X2] = start_x2_v;
    state[INPUT2] = start_ota2_input_v;
    previous = start_bit;
  endtask

  // Convert one clock
  task automatic convert();
    logic decision;
    real trip;
    real dac_edge;
    real dac1_edge;
    real dac2_edge;
    real input_current;
    real begin_time;
    real share;
    real u [INPUTS];
    real next [STATES];

    // Decide on x2 against the trip point left by the last decision
    // comp_offset_v is the trip point after a 0, and comp_memory_v moves it after a 1.
    trip = comp_offset_v + (previous ? comp_memory_v : 0.0);
    decision = state[X2] >= trip;
    bit_out = decision;
    x1_v = state[X1];
    x2_v = state[X2];
    ota1_input_v = state[INPUT1];
    ota2_input_v = state[INPUT2];

    // DAC edges, if the level changes
    // The dac node switches after the comparator and driver; DAC1's current
    // reaches iin after the array's own RC, and DAC2's its summing node after
    // the T-network's.
    dac_edge = decision ? dac1_delay_sink_s : dac1_delay_source_s;
    dac1_edge = dac_edge + dac1_array_delay_s;
    dac2_edge = dac_edge + dac2_delay_s;

    // Add the input noise, held for the clock
    input_current = current_a + (noise_enable ? noise() : 0.0);
    u[OFFSET1] = ota1_offset_v;
    u[OFFSET2] = ota2_offset_v;

    // Integrate over the clock
    // An edge inside a sub-step weights the two levels by their parts of it.
    for (int k = 0; k < SUBSTEPS; k++) begin
      begin_time = real'(k) * step;
      share = after(dac1_edge, begin_time);
      u[IIN] = input_current + (1.0 - share) * dac1_current(previous)
               + share * dac1_current(decision);
      share = after(dac2_edge, begin_time);
      u[IDAC2] = (1.0 - share) * dac2_current(previous) + share * dac2_current(decision);
      for (int i = 0; i < STATES; i++) begin
        next[i] = 0.0;
        for (int j = 0; j < STATES; j++) next[i] += phi[i][j] * state[j];
        for (int j = 0; j < INPUTS; j++) next[i] += gamma[i][j] * u[j];
      end
      state = next;
    end
    previous = decision;
  endtask

  // One edge a clock
  always @(posedge clk)
    if (load) initialise();
    else convert();

endmodule
