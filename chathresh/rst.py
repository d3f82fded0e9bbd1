def list_table(header, body):
    """Lines of a reStructuredText list-table with one header row."""
    widths = {len(row) for row in [header] + body}
    if len(widths) != 1:
        raise ValueError("rows of unequal length")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]
