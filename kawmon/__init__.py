from kawmon.measure import MeasureError
from kawmon.raw import RawFileError, Record, read_raw

__all__ = ["MeasureError", "RawFileError", "Record", "read_raw"]
