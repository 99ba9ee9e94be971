import itertools
import re


class LogicError(ValueError):
    pass


def switch_level(netlist, inputs, start=None):
    """Settle a static CMOS netlist for one input vector: {net: 0, 1, 'X' (fight) or 'Z' (floating)}.

    start gives inner nets a value at power-up, for a cell that holds a state of its own."""
    values = dict(start or {}) | dict(inputs) | {"VPWR": 1, "VGND": 0}
    for _ in range(len(netlist.devices) + 2):
        parent = {net: net for net in netlist.nets}

        def find(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for device in netlist.devices:
            gate = values.get(device.gate)
            if gate == (1 if device.polarity == "n" else 0):
                parent[find(device.drain)] = find(device.source)
        settled = {}
        for net in netlist.nets:
            if net in inputs or net in ("VPWR", "VGND", "VPB", "VNB"):
                settled[net] = values.get(net, "Z")
                continue
            root = find(net)
            high, low = root == find("VPWR"), root == find("VGND")
            settled[net] = "X" if high and low else 1 if high else 0 if low else "Z"
        if settled == values | {net: settled[net] for net in ("VPB", "VNB") if net in settled}:
            return settled
        values = settled
    raise LogicError(f"{netlist.name} does not settle for {inputs}")


def evaluate(expression, inputs):
    """A Liberty-style function of !, &, ^ and | (in falling precedence) with the given input values."""
    tokens = re.findall(r"\w+|[!&|^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def chain(operator, inner, combine):
        value = inner()
        while peek() == operator:
            take()
            value = combine(value, inner())
        return value

    def either():
        return chain("|", exclusive, lambda a, b: a | b)

    def exclusive():
        return chain("^", both, lambda a, b: a ^ b)

    def both():
        return chain("&", unary, lambda a, b: a & b)

    def unary():
        token = peek()
        if token == "!":
            take()
            return 1 - unary()
        if token == "(":
            take()
            value = either()
            if peek() != ")":
                raise LogicError(f"function {expression!r} has an unclosed bracket")
            take()
            return value
        if token in ("0", "1"):
            take()
            return int(token)
        if token and re.fullmatch(r"[A-Za-z_]\w*", token):
            take()
            if token not in inputs:
                raise LogicError(f"function {expression!r} names {token}, which is no input")
            return inputs[token]
        raise LogicError(f"function {expression!r} cannot be read at {token!r}")

    value = either()
    if peek() is not None:
        raise LogicError(f"function {expression!r} cannot be read at {peek()!r}")
    return value


def truth_table(netlist, start=None):
    inputs = netlist.inputs
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        yield vector, switch_level(netlist, vector, start)
