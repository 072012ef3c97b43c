def figures(output):
    """Figures printed as 'name = value', other lines skipped."""
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}
