"""Waveform measurements for the SisDynBiasLNA testbenches."""


class MeasurementError(Exception):
    """A waveform or figure that cannot be measured."""
