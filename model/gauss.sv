// Seeded Gaussian samples for the model's noise sources.
package gauss;

  // xorshift64*, one 64-bit state per source
  function automatic longint unsigned next(inout longint unsigned state);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state * 64'h2545F4914F6CDD1D;
  endfunction

  // uniform in (0, 1), never zero so the logarithm below stays finite
  function automatic real uniform(inout longint unsigned state);
    longint unsigned bits = next(state) >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, one of the pair
  function automatic real normal(inout longint unsigned state);
    real radius = $sqrt(-2.0 * $ln(uniform(state)));
    return radius * $cos(6.283185307179586 * uniform(state));
  endfunction

  // a zero seed would leave xorshift stuck at zero
  function automatic longint unsigned start(longint unsigned seed);
    return (seed == 0) ? 64'h9E3779B97F4A7C15 : seed * 64'h9E3779B97F4A7C15;
  endfunction

endpackage
