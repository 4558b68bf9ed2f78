"""Math backends for the route-timing model.

The tree code (model.tree) does all its arithmetic through one of these, so that one tree
gives numbers with FloatMath and exact numbers or expressions with SymbolicMath. This is
the split of the reference's math models ("Math models are used to represent abstract
operations", math_models docstring); both backends offer the same five operations.
"""

import functools
import operator


class FloatMath:
    """Python floats. Units are whatever the tree uses; Cerise uses s, ohm and F."""

    def sum(self, values):
        return float(sum(values, 0.0))

    def plus(self, a, b):
        return a + b

    def multiply(self, a, b):
        return a * b

    def divide(self, a, b):
        return a / b

    def eval(self, value):
        """A plain float of a value."""
        return float(value)


class SymbolicMath:
    """sympy. Trees of Rationals evaluate exactly; trees of Symbols give expressions."""

    def __init__(self):
        import sympy
        self.sympy = sympy

    def sum(self, values):
        return functools.reduce(operator.add, values, self.sympy.Integer(0))

    def plus(self, a, b):
        return self.sympy.sympify(a) + b

    def multiply(self, a, b):
        return self.sympy.sympify(a) * b

    def divide(self, a, b):
        return self.sympy.sympify(a) / b

    def eval(self, value):
        """The expression, expanded; a number stays exact."""
        return self.sympy.expand(self.sympy.sympify(value))
