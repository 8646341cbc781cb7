"""Layout primitives: guard rings, common-centroid pairs, mirrors, device rows and rppd resistors."""

from pumrect.primitives.rows import (
    COLUMN,
    FINGER_PROPERTY,
    ISLAND_EXTRA,
    POLY,
    Finger,
    Row,
    build_rows,
    faces_middle,
    track_indices,
    with_dummies,
)

__all__ = [
    "COLUMN",
    "FINGER_PROPERTY",
    "ISLAND_EXTRA",
    "POLY",
    "Finger",
    "Row",
    "build_rows",
    "faces_middle",
    "track_indices",
    "with_dummies",
]
