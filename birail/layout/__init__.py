from birail.layout.draw import LayoutError, draw  # noqa: F401
