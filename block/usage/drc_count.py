# markers per rule in a KLayout report database, with M1.b always listed
import collections
import sys
import xml.etree.ElementTree as ElementTree

root = ElementTree.parse(sys.argv[1]).getroot()
rules = {category.findtext("name").strip("'") for category in root.iterfind("categories/category")}
if root.tag != "report-database" or "M1.b" not in rules:
    sys.exit(f"drc_count: {sys.argv[1]} is no DRC report with rule M1.b")

counts = collections.Counter()
for item in root.iter("item"):
    counts[item.findtext("category").strip("'")] += 1

print(f"M1.b {counts['M1.b']}")
for rule in sorted(counts):
    if rule != "M1.b":
        print(f"{rule} {counts[rule]}")
print(f"all {sum(counts.values())}")
