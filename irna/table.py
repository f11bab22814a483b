# ------------------------------------------------------------------------------------------
# table.py - two-dimensional lookup table and its bilinear interpolation
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class TableError(Exception):
    pass


@dataclass
class Table2D:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.index_1.ndim != 1 or self.index_2.ndim != 1 or len(self.index_1) < 2 or len(self.index_2) < 2:
            raise TableError("a table needs at least two points on each index")
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise TableError(f"values are {self.values.shape}, indices "
                             f"{len(self.index_1)} x {len(self.index_2)}")
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if np.any(np.diff(index) <= 0):
                raise TableError(f"{name} does not rise strictly: {index.tolist()}")
        if not np.all(np.isfinite(self.values)):
            raise TableError("values hold a non-finite entry")

    def __call__(self, x1: float, x2: float) -> float:
        """Bilinear interpolation, linear in both index values; no extrapolation."""
        for name, index, x in (("index_1", self.index_1, x1), ("index_2", self.index_2, x2)):
            if not index[0] <= x <= index[-1]:
                raise TableError(f"{name} value {x:g} lies outside {index[0]:g} .. {index[-1]:g}")
        i = min(int(np.searchsorted(self.index_1, x1, side="right")) - 1, len(self.index_1) - 2)
        k = min(int(np.searchsorted(self.index_2, x2, side="right")) - 1, len(self.index_2) - 2)
        u = (x1 - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i])
        v = (x2 - self.index_2[k]) / (self.index_2[k + 1] - self.index_2[k])
        corner = self.values
        return float((1 - u) * (1 - v) * corner[i, k] + u * (1 - v) * corner[i + 1, k]
                     + (1 - u) * v * corner[i, k + 1] + u * v * corner[i + 1, k + 1])

    def as_dict(self) -> dict:
        return {"index_1": self.index_1.tolist(), "index_2": self.index_2.tolist(),
                "values": self.values.tolist()}

    @classmethod
    def from_dict(cls, data: dict) -> "Table2D":
        try:
            return cls(data["index_1"], data["index_2"], data["values"])
        except KeyError as error:
            raise TableError(f"table lacks {error.args[0]}") from None
