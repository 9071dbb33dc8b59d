"""The project's own checks of the built views."""
