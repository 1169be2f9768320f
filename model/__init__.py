"""Phase-domain model of the Yucsaw loop, its gain trim and its supply sensitivity."""

from .loop import (LoopParams, bandwidth_peaking, closed_loop, error_transfer, open_loop,  # noqa: F401
                   step_response)
