import sys
import xml.etree.ElementTree as ElementTree


def count(path):
    root = ElementTree.parse(path).getroot()
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError(f"{path} is no marker database")
    return len(items.findall("item"))


# A missing or unreadable report raises, and any marker fails.
if __name__ == "__main__":
    try:
        markers = count(sys.argv[1])
    except (IndexError, OSError, ElementTree.ParseError, ValueError) as error:
        print(f"count_markers: {error}")
        sys.exit(2)
    print(f"{sys.argv[1]}: {markers} markers")
    sys.exit(1 if markers else 0)
