"""drawdown-sizer: sizing, layout and verification of a capacitively biased BJT temperature front end."""

__version__ = "0.1.0"
