from alrun.route.grid import Blockage, Grid, Pin
from alrun.route.paths import RouteError, Router
from alrun.route.wires import NetRoute, Routing

__all__ = ["Blockage", "Grid", "NetRoute", "Pin", "RouteError", "Router", "Routing"]
