# stand-ins for fitted thresholds (magnitudes in V) and slope factors of the hd pull-down
# (nfet_01v8) and pull-up (pfet_01v8_hvt), near the plan's probe at 1.8 V drain bias, so that
# the suites run on a clean checkout without fits
set thresholds {
  -40 {pulldown {vt 0.68 n 1.40} pullup {vt 0.90 n 1.45}}
  0   {pulldown {vt 0.65 n 1.41} pullup {vt 0.83 n 1.46}}
  25  {pulldown {vt 0.63 n 1.42} pullup {vt 0.76 n 1.48}}
  100 {pulldown {vt 0.58 n 1.44} pullup {vt 0.60 n 1.51}}
  125 {pulldown {vt 0.56 n 1.45} pullup {vt 0.55 n 1.52}}
}

# a supply between unequal thresholds, either way round
set unequal {
  low_pulldown  {pulldown {vt 0.50 n 1.40} pullup {vt 0.80 n 1.40}}
  low_pullup    {pulldown {vt 0.80 n 1.40} pullup {vt 0.50 n 1.40}}
}
