from alrun.sar.search import SAR10_JUMPS, JumpVectorError, Search, group_counts, search

__all__ = ["SAR10_JUMPS", "JumpVectorError", "Search", "group_counts", "search"]
