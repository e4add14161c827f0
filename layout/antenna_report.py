#!/usr/bin/env python3
"""Antenna report check"""
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter


def read_items(path):
    """Return the category of every item in a KLayout report database."""
    root = ElementTree.parse(path).getroot()
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError(f"{path}: no items section, so the report is incomplete")
    categories = []
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise ValueError(f"{path}: an item has no category")
        categories.append(category.strip("'"))
    return categories


def main(paths):
    if not paths:
        print("antenna: no report given")
        return 1
    failed = 0
    for path in paths:
        try:
            categories = read_items(path)
        except (OSError, ElementTree.ParseError, ValueError) as error:
            print(f"antenna: {path}: {error}")
            failed += 1
            continue
        for category, count in sorted(Counter(categories).items()):
            print(f"antenna: {path}: {category} {count}")
        print(f"antenna: {path}: {len(categories)} items")
        failed += bool(categories)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
