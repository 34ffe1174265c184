"""Cell names that carry their sizes, such as dtmos_pfet_w4_l2_f2 or dtmos_nfet_w0p42_l0p5_f1."""

import re

NUMBER = re.compile(r"^[0-9]+(p[0-9]+)?$")
SEPARATOR = "x"


class SizeError(ValueError):
    pass


def word(value):
    if isinstance(value, (list, tuple)):
        return SEPARATOR.join(word(item) for item in value)
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def number(text, what):
    if not NUMBER.match(text):
        raise SizeError(f"garbled {what} '{text}': write digits with p for the point, as 0p42")
    return float(text.replace("p", "."))


def numbers(text, what):
    """One number, or a tuple of two or more joined by x, as 1x0p5."""
    parts = text.split(SEPARATOR)
    if len(parts) == 1:
        return number(text, what)
    if not all(NUMBER.match(part) for part in parts):
        raise SizeError(f"garbled {what} '{text}': write numbers with p for the point, joined by x, as 1x0p5")
    return tuple(float(part.replace("p", ".")) for part in parts)


def parse(name, generator, keys, lists=(), optional=()):
    """{key: value} from a name GENERATOR_k1V_k2V..., every key of keys exactly once and in order.

    Keys in lists may hold several numbers joined by x and give a tuple for them. Keys in optional may follow
    keys, in order, and are absent from the result where the name leaves them out."""
    prefix = generator + "_"
    if not name.startswith(prefix):
        raise SizeError(f"cell '{name}' is not a {generator} cell")
    fields = name[len(prefix):].split("_")
    if not len(keys) <= len(fields) <= len(keys) + len(optional):
        more = f" and may end with {', '.join(optional)}" if optional else ""
        raise SizeError(f"cell '{name}' needs the sizes {', '.join(keys)}{more}, as {generator}_"
                        + "_".join(f"{key}1" for key in keys))
    values = {}
    for key, field in zip([*keys, *optional], fields):
        if not field.startswith(key):
            raise SizeError(f"cell '{name}': expected size '{key}' where '{field}' stands")
        read = numbers if key in lists else number
        values[key] = read(field[len(key):], f"size {key} of {name}")
    return values


def name(generator, **values):
    return generator + "".join(f"_{key}{word(value)}" for key, value in values.items())
