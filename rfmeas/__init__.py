"""Measurement code for the Rigduo S-parameter benches."""

from .figures import (
    grid_index,
    BANDS,
    LossFigures,
    insertion_loss,
    loss_figures,
    phase_error,
    phase_error_at,
    return_loss,
    transmission_phase,
    wrap180,
)
from .header import SEARCH_SUPPLY, SEARCH_TEMPERATURE, search_conditions, search_header
from .network import make_network, raw_to_touchstone, read_raw, read_touchstone, write_touchstone
from .steps import largest_step

__all__ = [
    "BANDS",
    "LossFigures",
    "SEARCH_SUPPLY",
    "SEARCH_TEMPERATURE",
    "grid_index",
    "insertion_loss",
    "largest_step",
    "loss_figures",
    "make_network",
    "phase_error",
    "phase_error_at",
    "raw_to_touchstone",
    "read_raw",
    "read_touchstone",
    "return_loss",
    "search_conditions",
    "search_header",
    "transmission_phase",
    "wrap180",
    "write_touchstone",
]
