"""Begzeta's measurements on the chain bench's runs; a figure that cannot be measured raises
MeasureError and is never replaced by a zero."""


class MeasureError(Exception):
    """A figure could not be measured: a missing or garbled input, or a waveform that does not
    show what the definition needs (no crossing, too few cycles, a logic that did not act)."""
