"""Layout primitives: guard rings, common-centroid pairs, mirrors and device rows."""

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
