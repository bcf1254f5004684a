from hestoa import rebuild, trim, waveform

__all__ = ["rebuild", "trim", "waveform"]
