"""Threshold variation: the delvto check, chain points, sensitivities and, later, sampling."""

from .. import MutadError


class VariationError(MutadError):
    pass
