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
