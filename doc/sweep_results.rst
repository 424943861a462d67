Both sweeps were run on 2026-12-25 between 07:15 and 07:47 UTC (``make model-fits``, then ``python3 -m scripts.model_sweep temperature`` and ``python3 -m scripts.model_sweep amplitude``), from the fits of ``signoff sim sweeps/coord_model.toml model`` on the compact extracted core at the nine fitted corners. They write build/sweep_amplitude.csv and build/sweep_temperature.csv. Both completed with every run, and both show the same misses as the extracted core.

=========  ==============================  ==============================  ===========================  =================================
Corner     Worst conformance, low range    Worst conformance, high range   2.0 / 2.8 GHz at mid range   Top-of-range level, low / high
=========  ==============================  ==============================  ===========================  =================================
tt         +2.27 dB at 20 mV               +2.24 dB at 40 mV               +1.30 / -1.85 dB (low)       417.8 / 422.3 mV
slow       +1.04 dB at 20 mV               +1.03 dB at 40 mV               +1.24 / -1.85 dB (low)       355.9 / 356.7 mV
fast       +2.68 dB at 20 mV               +2.59 dB at 40 mV               +1.20 / -1.54 dB (low)       387.6 / 401.7 mV
=========  ==============================  ==============================  ===========================  =================================

The high range's band edges are within 0.08 dB of the low range's. Over -40 to 85 C the worst conformance error is +3.14 dB at tt, +3.50 dB at slow and +2.68 dB at fast, each at 85 C at the bottom of the low range, and the level at the top of a range spreads by 1.33 / 1.31 dB (low / high) at tt, 1.63 / 1.54 dB at slow and 0.99 / 0.95 dB at fast. Every corner misses the specification's 1 dB conformance limit at the bottom of the ranges, and the 2.8 GHz edge misses the 1 dB flatness limit at every corner.
