"""Cell names that carry their sizes, such as dtmos_pfet_w4_l2_f2 or dtmos_nfet_w0p42_l0p5_f1."""

import re

NUMBER = re.compile(r"^[0-9]+(p[0-9]+)?$")


class SizeError(ValueError):
    pass


def word(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def number(text, what):
    if not NUMBER.match(text):
        raise SizeError(f"garbled {what} '{text}': write digits with p for the point, as 0p42")
    return float(text.replace("p", "."))


def parse(name, generator, keys):
    """{key: value} from a name GENERATOR_k1V_k2V..., every key of keys exactly once and in order."""
    prefix = generator + "_"
    if not name.startswith(prefix):
        raise SizeError(f"cell '{name}' is not a {generator} cell")
    fields = name[len(prefix):].split("_")
    if len(fields) != len(keys):
        raise SizeError(f"cell '{name}' needs the sizes {', '.join(keys)}, as {generator}_"
                        + "_".join(f"{key}1" for key in keys))
    values = {}
    for key, field in zip(keys, fields):
        if not field.startswith(key):
            raise SizeError(f"cell '{name}': expected size '{key}' where '{field}' stands")
        values[key] = number(field[len(key):], f"size {key} of {name}")
    return values


def name(generator, **values):
    return generator + "".join(f"_{key}{word(value)}" for key, value in values.items())
