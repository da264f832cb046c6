"""SKY130 layout primitives and the SAR front end built from them"""

__version__ = "0.1.0"
