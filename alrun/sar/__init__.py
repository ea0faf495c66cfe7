from alrun.sar.search import JumpVectorError, Search, search

__all__ = ["JumpVectorError", "Search", "search"]
