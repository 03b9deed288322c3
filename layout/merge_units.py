import sys


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    out = []
    devices = {}
    for line in logical_lines(text):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            out.append((None, line))
            continue
        # nodes, model and every parameter must agree, so only true copies merge
        key = tuple(fields[1:])
        if key not in devices:
            devices[key] = [fields[0], 0]
            out.append((key, None))
        devices[key][1] += 1
    result = []
    for key, line in out:
        if key is None:
            result.append(line)
            continue
        name, count = devices[key]
        merged = " ".join((name,) + key)
        if count > 1:
            merged += " m=%d mult=%d" % (count, count)
        result.append(merged)
    return "\n".join(result) + "\n", sum(count for _, count in devices.values()), len(devices)


def main():
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        text, before, after = merge(handle.read())
    with open(target, "w") as handle:
        handle.write(text)
    print("%s: %d transistors merged into %d instances" % (target, before, after))


if __name__ == "__main__":
    main()
