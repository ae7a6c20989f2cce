"""The real-number model of kedgesense and its parameter extraction."""
