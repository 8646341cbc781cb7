"""Blocks assembled from the primitive cells."""
