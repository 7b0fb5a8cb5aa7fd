class RoutingError(Exception):
    def __init__(self, message, stats=None):
        super().__init__(message)
        self.stats = stats or {}


class RoutingLimit(RoutingError):
    """The solver stopped on its resource limit or on the round count, so the attempt is undecided."""
