"""Coord measurements."""

from coord_measure.linearity import (
    conformance,
    db_deviation,
    line_fit,
    worst_db_deviation,
)
from coord_measure.loop import crossing_margins, phase_margin
from coord_measure.rectifier import pair_law_rectified
from coord_measure.waveform import (
    cycle_average,
    fundamental,
    peak_to_peak,
    read_columns,
    saturation_margin,
    settling_time,
)
from coord_measure.wiring import coupling, drawn_pairs, spice_value, wiring_by_net

__all__ = [
    "conformance",
    "coupling",
    "crossing_margins",
    "cycle_average",
    "db_deviation",
    "drawn_pairs",
    "fundamental",
    "line_fit",
    "pair_law_rectified",
    "peak_to_peak",
    "phase_margin",
    "read_columns",
    "saturation_margin",
    "settling_time",
    "spice_value",
    "wiring_by_net",
    "worst_db_deviation",
]
