"""Phase-domain model of the loop"""

from . import loop, noise, parameters, settle  # noqa: F401
