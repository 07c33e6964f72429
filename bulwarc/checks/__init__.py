"""The library's own checks."""
