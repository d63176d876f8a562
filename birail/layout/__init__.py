"""Layout generator: stick order, widths, rule table and row to shapes and Magic."""

from birail.layout.draw import LayoutError, draw  # noqa: F401
