class SizingError(Exception):
    pass


class TableError(SizingError):
    pass


class MeasurementError(SizingError):
    pass
