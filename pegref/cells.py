from pegref.primitives.npn_array import NpnArray

PRIMITIVES = {"npn_array": NpnArray}

MATRIX = {
    "npn_m4n24": ("npn_array", {"units": 4, "ratio": 24, "second_unit": True}),
    "npn_m1n8": ("npn_array", {"units": 1, "ratio": 8}),
}


def make(primitive, name, parameters):
    """Build a primitive from its parameter set, refusing one that cannot be drawn."""
    try:
        kind = PRIMITIVES[primitive]
    except KeyError:
        raise ValueError(f"no primitive {primitive!r}; known: {', '.join(sorted(PRIMITIVES))}") from None
    try:
        return kind(name=name, **parameters)
    except TypeError as error:
        raise ValueError(f"{primitive}: {error}") from None


def cell(name):
    try:
        primitive, parameters = MATRIX[name]
    except KeyError:
        raise KeyError(f"no cell {name!r}; known cells: {', '.join(sorted(MATRIX))}") from None
    return make(primitive, name, parameters)
