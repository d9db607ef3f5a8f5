"""Dynamic write margin of the welltimed-sram bitcell: T_CRIT, T_CRIT-RAW and the generated pulse."""


class MarginError(Exception):
    """A measurement that cannot be trusted, so no figure may be printed."""
