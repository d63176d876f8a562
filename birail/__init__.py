"""SABL standard cells for SKY130: descriptions to layout, schematics and views."""

__version__ = "0.1.0"
