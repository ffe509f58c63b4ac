# ==============================================================================
# pattern.py : common-centroid orders for rows of unit devices
# ==============================================================================


def centroid_order(counts):
    """One row, each label's centroid at the middle; odd halves sit there.

    The centroids are exact where at most one count is odd.
    """
    labels = list(counts)
    half   = {k: counts[k] // 2 for k in labels}
    total  = sum(half.values())
    placed = {k: 0 for k in labels}
    left   = []
    for position in range(total):
        def deficit(k):
            return (position + 1) * half[k] / total - placed[k]
        choice = max(labels, key=lambda k: (deficit(k), -labels.index(k)))
        left.append(choice)
        placed[choice] += 1
    middle = [k for k in labels if counts[k] % 2]
    return left + middle + left[::-1]


def centroid(order, label):
    positions = [i for i, item in enumerate(order) if item == label]
    return sum(positions) / len(positions)
