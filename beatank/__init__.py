"""Measurements on the ngspice output of the Beatank testbenches."""


class BeatankError(Exception):
    pass


class DataError(BeatankError):
    pass


class MeasureError(BeatankError):
    pass


class SimulationError(BeatankError):
    pass
