from birail.layout.dims import LayoutError  # noqa: F401
from birail.layout.draw import draw  # noqa: F401
