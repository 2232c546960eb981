# ---------------------------------------------------------------------------
# __init__.py  Tanrota trim and measurement package
# ---------------------------------------------------------------------------

# Submodules are not imported here. The package is run as "python3 -m
# tanrota.trim", and importing trim early makes runpy warn about it.

__version__ = "0.1.0"
