class ParmaError(Exception):
    """A failure that the command line reports in one line and exits on."""


class DesignError(ParmaError):
    pass


class SimError(ParmaError):
    pass
