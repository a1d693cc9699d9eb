/// Integer nanometres, the SG13G2 database unit.
pub type Nm = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Normalises the corners, so either order may be given.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn from_size(x0: Nm, y0: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(x0, y0, x0 + width, y0 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }
}

/// Orientation of a placed cell: rotation by a multiple of 90 degrees after an optional
/// mirror about the x axis, as GDS applies them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub dx: Nm,
    pub dy: Nm,
    pub quarter_turns: u8,
    pub mirror_x: bool,
}

impl Transform {
    pub fn translate(dx: Nm, dy: Nm) -> Self {
        Transform { dx, dy, quarter_turns: 0, mirror_x: false }
    }

    pub fn apply(&self, point: Point) -> Point {
        let (mut x, mut y) = (point.x, point.y);
        if self.mirror_x {
            y = -y;
        }
        for _ in 0..self.quarter_turns % 4 {
            let turned = (-y, x);
            x = turned.0;
            y = turned.1;
        }
        Point::new(x + self.dx, y + self.dy)
    }

    pub fn apply_rect(&self, rect: &Rect) -> Rect {
        let a = self.apply(Point::new(rect.x0, rect.y0));
        let b = self.apply(Point::new(rect.x1, rect.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// This transform after `inner`, for a reference inside a referenced cell.
    pub fn compose(&self, inner: &Transform) -> Transform {
        let origin = self.apply(Point::new(inner.dx, inner.dy));
        let mirror_x = self.mirror_x != inner.mirror_x;
        let quarter_turns = if self.mirror_x {
            (self.quarter_turns + 4 - inner.quarter_turns % 4) % 4
        } else {
            (self.quarter_turns + inner.quarter_turns) % 4
        };
        Transform { dx: origin.x, dy: origin.y, quarter_turns, mirror_x }
    }
}

/// Rounds up to the next multiple of `step`.
pub fn ceil_to(value: Nm, step: Nm) -> Nm {
    value.div_euclid(step) * step + if value.rem_euclid(step) == 0 { 0 } else { step }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn transform_turns_and_mirrors() {
        let turn = Transform { dx: 10, dy: 0, quarter_turns: 1, mirror_x: false };
        assert_eq!(turn.apply(Point::new(1, 0)), Point::new(10, 1));
        let mirror = Transform { dx: 0, dy: 0, quarter_turns: 0, mirror_x: true };
        assert_eq!(mirror.apply(Point::new(1, 2)), Point::new(1, -2));
    }

    #[test]
    fn composed_transform_equals_two_steps() {
        let outer = Transform { dx: 5, dy: 7, quarter_turns: 1, mirror_x: true };
        let inner = Transform { dx: -3, dy: 2, quarter_turns: 3, mirror_x: false };
        let point = Point::new(4, 9);
        assert_eq!(outer.compose(&inner).apply(point), outer.apply(inner.apply(point)));
        let inner = Transform { dx: 1, dy: 1, quarter_turns: 1, mirror_x: true };
        assert_eq!(outer.compose(&inner).apply(point), outer.apply(inner.apply(point)));
    }

    #[test]
    fn ceil_to_grid() {
        assert_eq!(ceil_to(341, 340), 680);
        assert_eq!(ceil_to(340, 340), 340);
        assert_eq!(ceil_to(-5, 10), 0);
    }
}
