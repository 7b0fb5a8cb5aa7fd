import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")
OPERATORS = {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}


class LogicError(Exception):
    pass


class Function:
    """A cell's output function in Liberty syntax (!, &, | and parentheses)."""

    def __init__(self, text, inputs, label="function"):
        if text.count("=") != 1:
            raise LogicError(f"{label}: '{text}' is not of the form 'Y = expression'")
        output, expression = (part.strip() for part in text.split("="))
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", output):
            raise LogicError(f"{label}: '{output}' is not a pin name")

        python = []
        used = set()
        position = 0
        while position < len(expression):
            match = TOKEN.match(expression, position)
            if not match or match.end() == position:
                if expression[position:].strip() == "":
                    break
                raise LogicError(f"{label}: cannot read '{expression[position:]}' in '{expression}'")
            name, operator = match.groups()
            if name:
                if name not in inputs:
                    raise LogicError(f"{label}: '{name}' is not an input of the cell ({' '.join(inputs)})")
                used.add(name)
                python.append(f"state[{name!r}]")
            else:
                python.append(OPERATORS[operator])
            position = match.end()

        unused = [name for name in inputs if name not in used]
        if unused:
            raise LogicError(f"{label}: inputs {' '.join(unused)} do not appear in '{expression}'")
        try:
            self._code = compile("".join(python).strip(), label, "eval")
            self._evaluate({name: False for name in inputs})
        except SyntaxError:
            raise LogicError(f"{label}: '{expression}' is not a well-formed expression") from None

        self.output = output
        self.expression = expression
        self.inputs = list(inputs)

    def _evaluate(self, state):
        return bool(eval(self._code, {"__builtins__": {}}, {"state": state}))

    def __call__(self, state):
        return self._evaluate({name: bool(state[name]) for name in self.inputs})

    def states(self, pins=None):
        pins = self.inputs if pins is None else pins
        for values in itertools.product((0, 1), repeat=len(pins)):
            yield dict(zip(pins, values))

    def side_states(self, pin):
        """Side states of the other inputs, split into those where pin switches the output and the rest."""
        others = [name for name in self.inputs if name != pin]
        switching, quiet = [], []
        for side in self.states(others):
            low = self({**side, pin: 0})
            high = self({**side, pin: 1})
            (switching if low != high else quiet).append(side)
        return switching, quiet

    def sense(self, pin):
        switching, _ = self.side_states(pin)
        if not switching:
            raise LogicError(f"{self.output} = {self.expression}: {pin} never switches the output")
        rises = {self({**side, pin: 1}) for side in switching}
        if rises == {True}:
            return "positive_unate"
        if rises == {False}:
            return "negative_unate"
        return "non_unate"


def condition(state):
    """A Liberty 'when' string for a dict of pin levels."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())
