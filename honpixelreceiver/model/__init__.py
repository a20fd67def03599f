"""The pixel's bit error rate from equations, with parameters from block simulations at a corner."""


class ModelError(Exception):
    pass
