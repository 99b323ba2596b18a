"""Behavioural model of titlna, fitted from block runs at the corner being judged.

gain: closed-loop gain from Cin, Cf, Rf, Cp and the OTA's A(s)
noise: input-referred density, white and 1/f, and each group's share
supply: supply coupling and PSRR against frequency
distortion: HD2 and HD3 coefficients and the THD they predict
transient: long records (echo trains) through the transducer and the loop
blocks: the block runs' results read into the model's parameters
bench: the command bench that runs the block decks, fits the model and compares it with the transistors
"""


class ModelError(Exception):
    """A block result is missing or garbled, or a fit failed."""
