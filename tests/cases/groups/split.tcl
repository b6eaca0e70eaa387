# Side-state tables for the split rule of the timing groups, written for the tests in tests/groups.test.
# Two states of one group on a 2 by 2 grid whose corners all differ: the slow state (A0 1) has the
# larger delay everywhere, so its transition is the one written. Each case gives the other state
# (A0 0) with its transition at the grid's second slew and first load set against the written one
# there (147 ps): 147 / 0.95 = 154.737 ps is the arc bound measured against the state's own run.
slews {1e-10 9.07e-10}
loads {1e-16 7.9e-16}
slow {
  delay {{1.10e-10 1.32e-10} {2.87e-10 3.05e-10}}
  slew {{6.1e-11 8.8e-11} {1.47e-10 1.62e-10}}
}
cases {
  past_above {
    delay {{0.95e-10 1.12e-10} {2.30e-10 2.51e-10}}
    slew {{6.0e-11 8.7e-11} {1.5480e-10 1.60e-10}}
  }
  inside_above {
    delay {{0.95e-10 1.12e-10} {2.30e-10 2.51e-10}}
    slew {{6.0e-11 8.7e-11} {1.5470e-10 1.60e-10}}
  }
  past_below {
    delay {{0.95e-10 1.12e-10} {2.30e-10 2.51e-10}}
    slew {{6.0e-11 8.7e-11} {1.3960e-10 1.60e-10}}
  }
}
# below 40 ps the bound is 2 ps: the slow state's transition at the first slew and load is 30 ps
floor_slow {
  delay {{2.0e-11 2.6e-11} {4.1e-11 4.9e-11}}
  slew {{3.0e-11 3.9e-11} {5.2e-11 6.0e-11}}
}
floor_cases {
  past_above {
    delay {{1.5e-11 2.1e-11} {3.6e-11 4.4e-11}}
    slew {{3.21e-11 3.8e-11} {5.1e-11 5.9e-11}}
  }
  inside_above {
    delay {{1.5e-11 2.1e-11} {3.6e-11 4.4e-11}}
    slew {{3.19e-11 3.8e-11} {5.1e-11 5.9e-11}}
  }
}
