import re

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)


def count_transistors(text, cell):
    body = _subcircuit(_statements(text), cell)
    count = sum(_multiplier(number, words) for number, words in body
                if words[0][0] in "xX" and any(TRANSISTOR.match(word) for word in words[1:]))
    if count == 0:
        raise ValueError(f"subcircuit {cell} holds no kit transistor")
    return count


def _statements(text):
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError(f"line {number}: a continuation with nothing before it")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((number, line.split()))
    return statements


def _subcircuit(statements, cell):
    starts = [index for index, (_, words) in enumerate(statements)
              if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower()]
    if not starts:
        raise ValueError(f"no subcircuit {cell}")
    if len(starts) > 1:
        raise ValueError(f"{len(starts)} subcircuits named {cell}")

    body = []
    for number, words in statements[starts[0] + 1:]:
        keyword = words[0].lower()
        if keyword == ".ends":
            return body
        if keyword == ".subckt":
            raise ValueError(f"line {number}: a subcircuit inside {cell}")
        body.append((number, words))
    raise ValueError(f"subcircuit {cell} has no .ends")


def _multiplier(number, words):
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() != "m":
            continue
        try:
            count = float(value)
        except ValueError:
            raise ValueError(f"line {number}: m={value} is not a number") from None
        if count < 1 or count != int(count):
            raise ValueError(f"line {number}: m={value} is not a whole count")
        return int(count)
    return 1
