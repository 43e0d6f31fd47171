// Seeded Gaussian samples for the model's noise sources.
package gauss;

  // One source of samples: xorshift64* for uniform numbers, Box-Muller for the Gaussian.
  class source;
    longint unsigned state;

    // a zero seed would leave xorshift stuck at zero
    function new(longint unsigned seed);
      state = (seed == 0) ? 64'h9E3779B97F4A7C15 : seed * 64'h9E3779B97F4A7C15;
    endfunction

    function longint unsigned next();
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      return state * 64'h2545F4914F6CDD1D;
    endfunction

    // uniform in (0, 1), never zero so the logarithm below stays finite
    function real uniform();
      longint unsigned bits = next() >> 11;
      return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    function real normal();
      real radius = $sqrt(-2.0 * $ln(uniform()));
      return radius * $cos(6.283185307179586 * uniform());
    endfunction
  endclass

endpackage
