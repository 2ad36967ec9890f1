"""Coherent spectrum figures of mudtone's transient records."""

from .record import MeasurementError, Record, read_record
from .spectrum import harmonics, tone_bins
from .transmitter import (PeriodFigures, TransmitterFigures, TwoSymbolFigures, period_figures, symbol_records,
                          transmitter_figures, two_symbol_figures)
from .settling import SettlingRow, settling
from .baseband import BasebandFigures, baseband_figures, image_rejection_db

__all__ = [
    "MeasurementError",
    "Record",
    "read_record",
    "harmonics",
    "tone_bins",
    "TransmitterFigures",
    "transmitter_figures",
    "TwoSymbolFigures",
    "PeriodFigures",
    "period_figures",
    "SettlingRow",
    "settling",
    "symbol_records",
    "two_symbol_figures",
    "BasebandFigures",
    "baseband_figures",
    "image_rejection_db",
]
