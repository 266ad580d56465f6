// Far-end waveform by superposition

package link_calc;
  import model_params::*;

  localparam int LEGS = 24;
  localparam int MAX_PRE = 4;
  localparam int MAX_POST = 7;
  localparam real TERM_OHM = 50.0;
  localparam int VICTIM_SEED = 'h7F;
  localparam int AGGRESSOR1_SEED = 'h4A3D;
  localparam int AGGRESSOR2_SEED = 'h1B77;

  localparam int MAX_STEP = 16384;
  localparam int MAX_BITS = 262144;

  // Step responses and the mean symbol response, built once from the records. Fixed arrays,
  // because Verilator runs the inner loops several times slower on dynamic ones.
  real rise_step[MAX_STEP], fall_step[MAX_STEP], symbol_v[MAX_STEP];
  real fext1_step[MAX_STEP], fext2_step[MAX_STEP];
  int step_size;

  // Present waveform: victim level in leg units, aggressor symbols, launches in samples
  real victim[MAX_BITS], aggressor1[MAX_BITS], aggressor2[MAX_BITS];
  int victim_size, aggressor1_size, aggressor2_size;

  // Victim transitions in weighted legs, one entry a 16 Gb/s bit boundary: rise[k] legs go
  // from low to high and fall[k] from high to low at the boundary that starts bit k. The
  // waveform is summed over these lists alone, so a lower rate fills only its own boundaries.
  real rise[MAX_BITS], fall[MAX_BITS];
  real launch1, launch2;
  bit aggressors_on;
  real duty_shift;

  function automatic void check_finite(real value, string what);
    assert (finite(value)) else $fatal(1, "link_calc: %s is not finite", what);
  endfunction

  // A pulse is the step less the step one UI later, so the step is the sum of pulses a UI apart.
  // The mean symbol response is (R(t) + F(t - T) - F(t) - R(t - T)) / 2.
  function automatic void prepare();
    if (step_size != 0) return;
    step_size = leg_rise_v.size();
    assert (step_size <= MAX_STEP)
      else $fatal(1, "link_calc: response records longer than %0d", MAX_STEP);
    for (int j = 0; j < step_size; j++) begin
      rise_step[j] = leg_rise_v[j];
      fall_step[j] = leg_fall_v[j];
      symbol_v[j] = 0.5 * (rise_step[j] - fall_step[j]);
      if (j >= samples_per_ui)
        symbol_v[j] -= 0.5 * (rise_step[j - samples_per_ui] - fall_step[j - samples_per_ui]);
      fext1_step[j] = fext1_v[j] + (j >= samples_per_ui ? fext1_step[j - samples_per_ui] : 0.0);
      fext2_step[j] = fext2_v[j] + (j >= samples_per_ui ? fext2_step[j - samples_per_ui] : 0.0);
      check_finite(rise_step[j] + fall_step[j] + fext1_step[j] + fext2_step[j], "step response");
    end
    duty_shift = 2.0 * samples_per_ui * duty_error_pct / 100.0;
    check_finite(duty_shift, "duty-cycle shift");
  endfunction

  // Step response which (0 victim rise, 1 and 2 the aggressors, 3 victim fall) at position
  // samples. The arrays are named directly because Verilator copies an array passed by ref here.
  function automatic real step_at(int which, real position);
    int below, size;
    real fraction, low, high;
    size = step_size;
    if (position <= 0.0) return 0.0;
    if (position >= size - 1) begin
      case (which)
        0: return rise_step[size - 1];
        1: return fext1_step[size - 1];
        2: return fext2_step[size - 1];
        default: return fall_step[size - 1];
      endcase
    end
    below = int'($floor(position));
    fraction = position - below;
    case (which)
      0: begin low = rise_step[below]; high = rise_step[below + 1]; end
      1: begin low = fext1_step[below]; high = fext1_step[below + 1]; end
      2: begin low = fext2_step[below]; high = fext2_step[below + 1]; end
      default: begin low = fall_step[below]; high = fall_step[below + 1]; end
    endcase
    return low + fraction * (high - low);
  endfunction

  function automatic real level_at(int which, int k);
    return which == 1 ? aggressor1[k] : aggressor2[k];
  endfunction

  // Conductance of one leg against the characterised leg, loaded by the termination
  function automatic real leg_weight(int active, int trim_p, int trim_n);
    real siemens, pulse_siemens, weight;
    assert (trim_p inside {[0:CODES-1]} && trim_n inside {[0:CODES-1]})
      else $fatal(1, "link_calc: trim code out of range (%0d, %0d)", trim_p, trim_n);
    assert (active > 0 && active <= LEGS) else $fatal(1, "link_calc: %0d active legs", active);
    siemens = 0.5 * (1.0 / leg_up_ohm[trim_p] + 1.0 / leg_down_ohm[trim_n]);
    pulse_siemens = 0.5 * (1.0 / leg_up_ohm[pulse_trim_p] + 1.0 / leg_down_ohm[pulse_trim_n]);
    weight = siemens / pulse_siemens * (pulse_legs * pulse_siemens + 1.0 / TERM_OHM)
             / (active * siemens + 1.0 / TERM_OHM);
    assert (finite(weight) && weight > 0.0) else $fatal(1, "link_calc: leg weight %g", weight);
    return weight;
  endfunction

  function automatic void prbs(int order, int seed, int count, ref bit bits[]);
    int unsigned state, mask, first, second;
    case (order)
      7: begin first = 6; second = 5; end
      15: begin first = 14; second = 13; end
      31: begin first = 30; second = 27; end
      default: $fatal(1, "link_calc: no PRBS%0d", order);
    endcase
    mask = order == 31 ? 32'h7FFF_FFFF : (32'd1 << order) - 1;
    state = seed & mask;
    assert (state != 0) else $fatal(1, "link_calc: PRBS%0d seed is zero", order);
    bits = new[count];
    foreach (bits[n]) begin
      bits[n] = state[first] ^ state[second];
      state = ((state << 1) | 32'(bits[n])) & mask;
    end
  endfunction

  // Count a group of legs that changes level as a rise or a fall
  function automatic void group_edge(int legs, real was, real becomes, inout real rising,
                                     inout real falling);
    if (becomes > was) rising += legs;
    else if (becomes < was) falling += legs;
  endfunction

  // Pre legs carry the inverted next bit and post legs the inverted previous bit
  function automatic void set_victim(ref bit bits[], input int main, input int pre, input int post,
                                     input real weight);
    int count;
    real now, next, previous, last_now, last_next, last_previous, rising, falling;
    count = bits.size();
    assert (count <= MAX_BITS) else $fatal(1, "link_calc: more than %0d bits", MAX_BITS);
    victim_size = count;
    foreach (bits[n]) begin
      now = bits[n] ? 1.0 : -1.0;
      next = bits[n < count - 1 ? n + 1 : n] ? 1.0 : -1.0;
      previous = bits[n > 0 ? n - 1 : n] ? 1.0 : -1.0;
      victim[n] = weight * (main * now - pre * next - post * previous);

      // Transitions of each group at the boundary that starts bit n
      rising = 0.0;
      falling = 0.0;
      if (n > 0) begin
        group_edge(main, last_now, now, rising, falling);
        group_edge(pre, -last_next, -next, rising, falling);
        group_edge(post, -last_previous, -previous, rising, falling);
      end
      rise[n] = weight * rising;
      fall[n] = weight * falling;
      last_now = now;
      last_next = next;
      last_previous = previous;
    end
  endfunction

  function automatic void set_aggressors(ref bit first[], ref bit second[]);
    assert (first.size() <= MAX_BITS && second.size() <= MAX_BITS)
      else $fatal(1, "link_calc: more than %0d aggressor bits", MAX_BITS);
    aggressor1_size = first.size();
    aggressor2_size = second.size();
    foreach (first[n]) aggressor1[n] = first[n] ? 1.0 : -1.0;
    foreach (second[n]) aggressor2[n] = second[n] ? 1.0 : -1.0;
  endfunction

  // Step responses at one phase, indexed by the age of a transition in UIs plus age_offset.
  // Sampling them once for a phase saves the interpolation in every bit of a pass.
  localparam int MAX_AGES = 1024;
  real rise_even[MAX_AGES], rise_odd[MAX_AGES], fall_even[MAX_AGES], fall_odd[MAX_AGES];
  real age_first[MAX_AGES], age_second[MAX_AGES];
  real settled_victim, settled_first, settled_second;
  int age_offset, oldest;
  bit ages_ready;
  real ages_phase, ages_launch1, ages_launch2;

  function automatic void sample_ages(real phase);
    real reach, age;
    if (ages_ready && phase == ages_phase && launch1 == ages_launch1 && launch2 == ages_launch2)
      return;
    assert (phase >= 0.0) else $fatal(1, "link_calc: negative sampling phase %g", phase);
    reach = phase + (duty_shift < 0.0 ? -duty_shift : 0.0);
    if (launch1 < 0.0) reach -= launch1;
    if (launch2 < 0.0) reach -= launch2;
    oldest = step_size / samples_per_ui + 2;
    age_offset = int'($ceil(reach / samples_per_ui)) + 1;
    assert (age_offset + oldest < MAX_AGES) else $fatal(1, "link_calc: phase %g too late", phase);
    for (int index = 0; index <= age_offset + oldest; index++) begin
      age = real'((index - age_offset) * samples_per_ui) + phase;
      rise_even[index] = step_at(0, age);
      rise_odd[index] = step_at(0, age - duty_shift);
      fall_even[index] = step_at(3, age);
      fall_odd[index] = step_at(3, age - duty_shift);
      age_first[index] = step_at(1, age - launch1);
      age_second[index] = step_at(2, age - launch2);
    end
    settled_victim = step_at(0, real'(step_size));
    settled_first = step_at(1, real'(step_size));
    settled_second = step_at(2, real'(step_size));
    ages_ready = 1;
    ages_phase = phase;
    ages_launch1 = launch1;
    ages_launch2 = launch2;
  endfunction

  function automatic real age_value(int which, int index);
    return which == 1 ? age_first[index] : age_second[index];
  endfunction

  // Sum the victim's rises and falls that can reach bit n's sample; older ones have settled
  function automatic real victim_at(int n);
    int last, first, index;
    real total;
    last = n + age_offset;
    if (last > victim_size - 1) last = victim_size - 1;
    if (last < 1) return 0.5 * victim[0] * settled_victim;
    first = n - oldest;
    if (first < 1) first = 1;
    total = 0.5 * victim[first - 1] * settled_victim;
    for (int k = first; k <= last; k++) begin
      index = n - k + age_offset;
      if (k % 2 == 1) begin
        if (rise[k] != 0.0) total += rise[k] * rise_odd[index];
        if (fall[k] != 0.0) total += fall[k] * fall_odd[index];
      end else begin
        if (rise[k] != 0.0) total += rise[k] * rise_even[index];
        if (fall[k] != 0.0) total += fall[k] * fall_even[index];
      end
    end
    return total;
  endfunction

  // Sum the transitions of one aggressor that can reach bit n's sample; older ones have settled
  function automatic real pattern_at(int which, int size, int n, real settled);
    int last, first;
    real total, level, previous;
    last = n + age_offset;
    if (last > size - 1) last = size - 1;
    if (last < 1) return 0.5 * level_at(which, 0) * settled;
    first = n - oldest;
    if (first < 1) first = 1;
    previous = level_at(which, first - 1);
    total = 0.5 * previous * settled;
    for (int k = first; k <= last; k++) begin
      level = level_at(which, k);
      if (level != previous)
        total += 0.5 * (level - previous) * age_value(which, n - k + age_offset);
      previous = level;
    end
    return total;
  endfunction

  // Far-end differential voltage at bit n, sampled phase samples after its boundary
  function automatic real far_end(int n, real phase);
    real total;
    sample_ages(phase);
    total = victim_at(n);
    if (aggressors_on) begin
      total += pattern_at(1, aggressor1_size, n, settled_first);
      total += pattern_at(2, aggressor2_size, n, settled_second);
    end
    check_finite(total, "far-end voltage");
    return total;
  endfunction

  // Sample index of the largest equalised symbol response, where the search for a phase centres
  function automatic int cursor_index(int main, int pre, int post);
    int best;
    real value, largest;
    best = 0;
    largest = 0.0;
    for (int j = 0; j < step_size; j++) begin
      value = main * symbol_v[j];
      if (j + samples_per_ui < step_size) value -= pre * symbol_v[j + samples_per_ui];
      if (j >= samples_per_ui) value -= post * symbol_v[j - samples_per_ui];
      if (value > largest) begin
        largest = value;
        best = j;
      end
    end
    return best;
  endfunction

  // Worst launch of one aggressor against a victim sampled at phase, by peak distortion
  function automatic real worst_launch(ref real pulse[], input real phase);
    int worst, index;
    real distortion, largest;
    worst = 0;
    largest = -1.0;
    for (int launch = 0; launch < samples_per_ui; launch++) begin
      distortion = 0.0;
      index = int'($floor(phase)) - launch;
      index = ((index % samples_per_ui) + samples_per_ui) % samples_per_ui;
      for (int j = index; j < pulse.size(); j += samples_per_ui)
        distortion += 0.5 * (pulse[j] < 0.0 ? -pulse[j] : pulse[j]);
      if (distortion > largest) begin
        largest = distortion;
        worst = launch;
      end
    end
    return real'(worst);
  endfunction

  // Signed sample of every bit from first to last at one phase
  function automatic void margins(ref bit bits[], input int first, input int last, input real phase,
                                  ref real result[]);
    result = new[last - first + 1];
    for (int n = first; n <= last; n++)
      result[n - first] = (bits[n] ? 1.0 : -1.0) * far_end(n, phase);
  endfunction

  function automatic real smallest(ref real values[]);
    real least;
    least = values[0];
    foreach (values[i]) if (values[i] < least) least = values[i];
    return least;
  endfunction

  function automatic real eye_height(ref bit bits[], ref real samples[], input int first);
    real lowest_one, highest_zero, value;
    bit any_one, any_zero;
    foreach (samples[i]) begin
      value = bits[first + i] ? samples[i] : -samples[i];
      if (bits[first + i]) begin
        if (!any_one || value < lowest_one) lowest_one = value;
        any_one = 1;
      end else begin
        if (!any_zero || value > highest_zero) highest_zero = value;
        any_zero = 1;
      end
    end
    assert (any_one && any_zero)
      else $fatal(1, "link_calc: compared bits hold no ones or no zeros");
    return lowest_one - highest_zero;
  endfunction

  // Ideal clock recovery: the phase within a UI of the cursor with the largest figure, where
  // the figure is the eye height when by_height is set and the smallest signed sample otherwise
  function automatic real best_phase(ref bit bits[], input int first, input int last,
                                     input int cursor, input bit by_height);
    real phase, best, figure, best_figure, samples[];
    bit found;
    best = real'(cursor);
    best_figure = 0.0;
    found = 0;
    for (int offset = -samples_per_ui / 2; offset < samples_per_ui / 2; offset++) begin
      phase = real'(cursor + offset);
      if (phase < 0.0) continue;
      margins(bits, first, last, phase, samples);
      figure = by_height ? eye_height(bits, samples, first) : smallest(samples);
      if (!found || figure > best_figure) begin
        found = 1;
        best_figure = figure;
        best = phase;
      end
    end
    return best;
  endfunction

  // Phase, then the worst launches at that phase, then the phase again with the aggressors
  function automatic real settle_phase(ref bit bits[], input int first, input int last,
                                       input int cursor, input bit by_height);
    real phase;
    aggressors_on = 0;
    phase = best_phase(bits, first, last, cursor, by_height);
    launch1 = worst_launch(fext1_v, phase);
    launch2 = worst_launch(fext2_v, phase);
    aggressors_on = 1;
    return best_phase(bits, first, last, cursor, by_height);
  endfunction

  function automatic int history_bits();
    return leg_rise_v.size() / samples_per_ui + 4;
  endfunction

endpackage
