Both sweeps were run on 2026-12-24 between 08:00 and 09:25 UTC (``make model-fits``, then ``python3 -m scripts.model_sweep amplitude`` and ``python3 -m scripts.model_sweep temperature``), from the fits of ``signoff sim sweeps/coord_model.toml model`` at the nine fitted corners. They write build/sweep_amplitude.csv and build/sweep_temperature.csv. Both completed with every run, and both show the same misses as the extracted core.

=========  ==============================  ==============================  ===========================  =================================
Corner     Worst conformance, low range    Worst conformance, high range   2.0 / 2.8 GHz at mid range   Top-of-range level, low / high
=========  ==============================  ==============================  ===========================  =================================
tt         +4.85 dB at 20 mV               +4.84 dB at 40 mV               +1.06 / -0.55 dB (low)       389.3 / 397.2 mV
slow       +5.01 dB at 20 mV               +5.01 dB at 40 mV               +1.58 / -0.81 dB (low)       187.1 / 189.4 mV
fast       +4.69 dB at 20 mV               +4.67 dB at 40 mV               +0.87 / -0.52 dB (low)       473.9 / 495.5 mV
=========  ==============================  ==============================  ===========================  =================================

The high range's band edges are within 0.05 dB of the low range's. Over -40 to 85 C the worst conformance error is +4.86 dB at tt, +5.01 dB at slow and +4.69 dB at fast, all at the bottom of the low range, and the level at the top of a range spreads by 0.95 dB at tt, 3.1 dB at slow and 1.2 dB at fast. At slow most of that spread comes from the pair's quiescent current, and with it the zero-input current into A falls from 2.1 uA at 85 C to 0.77 uA at -40 C (izero of the fits). Every figure misses the specification's 1 dB conformance limit, and the 2.0 GHz edge misses the 1 dB flatness limit at tt and slow.
