use std::collections::{HashMap, HashSet, VecDeque};
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans};

use crate::geom::{Nm, Point, Rect, Transform};
use crate::tech::sg13g2::{Cnt_b, Layer, CONTACT_PITCH};
use crate::Error;

/// Contacts grown by half the generator's contact space meet along a ring drawn at pitch,
/// and leave a gap wherever two sit further apart.
const CONTACT_REACH: Nm = Cnt_b / 2;

const READ: [Layer; 6] = [Layer::Activ, Layer::GatPoly, Layer::Cont, Layer::Metal1, Layer::PSD, Layer::NWell];

#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub cell: String,
    pub at: Point,
    pub message: String,
}

impl std::fmt::Display for Finding {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            f,
            "{}: gate at ({}, {}) um: {}",
            self.cell,
            crate::export::microns(self.at.x),
            crate::export::microns(self.at.y),
            self.message
        )
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Report {
    /// Each top cell with the count of gates found in it.
    pub cells: Vec<(String, usize)>,
    pub findings: Vec<Finding>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.findings.is_empty()
    }
}

/// Every MOS gate (GatPoly over Activ) must be enclosed by p+ tie Activ outside an n-well, or
/// by n+ tie Activ inside the same n-well, with a closed Metal1 loop and contacts at no more
/// than the generator's pitch. Each test floods from outside over a grid of every shape edge.
pub fn check_file(path: &Path) -> Result<Report, Error> {
    if !path.is_file() {
        return Err(Error::Input(format!("{}: no such file", path.display())));
    }
    let library = GdsLibrary::load(path)
        .map_err(|error| Error::Input(format!("{}: not a readable GDS file ({:?})", path.display(), error)))?;
    check_library(&library).map_err(|error| error.within(&path.display().to_string()))
}

pub fn check_library(library: &GdsLibrary) -> Result<Report, Error> {
    let structs: HashMap<&str, &gds21::GdsStruct> =
        library.structs.iter().map(|structure| (structure.name.as_str(), structure)).collect();
    let mut referenced = HashSet::new();
    for structure in &library.structs {
        for element in &structure.elems {
            match element {
                GdsElement::GdsStructRef(reference) => {
                    referenced.insert(reference.name.as_str());
                }
                GdsElement::GdsArrayRef(array) => {
                    referenced.insert(array.name.as_str());
                }
                _ => {}
            }
        }
    }
    let tops: Vec<_> = library.structs.iter().filter(|s| !referenced.contains(s.name.as_str())).collect();
    if tops.is_empty() {
        return Err(Error::Input("the library has no top cell".to_string()));
    }

    let mut report = Report::default();
    for top in tops {
        let mut shapes: HashMap<Layer, Vec<Rect>> = HashMap::new();
        let identity = Transform::translate(0, 0);
        flatten(&structs, top, &identity, 0, &mut shapes)?;
        let (gates, findings) = check_cell(&top.name, &shapes);
        report.cells.push((top.name.clone(), gates));
        report.findings.extend(findings);
    }
    Ok(report)
}

fn strans_transform(strans: &Option<GdsStrans>, origin: &GdsPoint) -> Result<Transform, Error> {
    let mut transform = Transform::translate(origin.x as Nm, origin.y as Nm);
    if let Some(strans) = strans {
        if strans.mag.is_some_and(|mag| (mag - 1.0).abs() > 1e-9) {
            return Err(Error::Input("a magnified reference is not read".to_string()));
        }
        let angle = strans.angle.unwrap_or(0.0);
        let turns = angle / 90.0;
        if (turns - turns.round()).abs() > 1e-9 {
            return Err(Error::Input(format!("a reference turned by {} degrees is not read", angle)));
        }
        transform.quarter_turns = (turns.round() as i64).rem_euclid(4) as u8;
        transform.mirror_x = strans.reflected;
    }
    Ok(transform)
}

fn flatten(
    structs: &HashMap<&str, &gds21::GdsStruct>,
    structure: &gds21::GdsStruct,
    transform: &Transform,
    depth: usize,
    shapes: &mut HashMap<Layer, Vec<Rect>>,
) -> Result<(), Error> {
    if depth > 64 {
        return Err(Error::Input(format!("references nest deeper than 64 levels at {}", structure.name)));
    }
    let child = |name: &str| {
        structs
            .get(name)
            .copied()
            .ok_or_else(|| Error::Input(format!("{} references missing cell {}", structure.name, name)))
    };
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                if let Some(layer) = Layer::from_gds(boundary.layer, boundary.datatype) {
                    if READ.contains(&layer) {
                        let points: Vec<Point> =
                            boundary.xy.iter().map(|p| transform.apply(Point::new(p.x as Nm, p.y as Nm))).collect();
                        let rects = rectangles(&points).map_err(|message| {
                            Error::Input(format!("{}: {} on layer {:?}", structure.name, message, layer))
                        })?;
                        shapes.entry(layer).or_default().extend(rects);
                    }
                }
            }
            GdsElement::GdsBox(shape) => {
                if let Some(layer) = Layer::from_gds(shape.layer, shape.boxtype) {
                    if READ.contains(&layer) {
                        let points: Vec<Point> =
                            shape.xy.iter().map(|p| transform.apply(Point::new(p.x as Nm, p.y as Nm))).collect();
                        let rects = rectangles(&points)
                            .map_err(|message| Error::Input(format!("{}: {}", structure.name, message)))?;
                        shapes.entry(layer).or_default().extend(rects);
                    }
                }
            }
            GdsElement::GdsPath(path) => {
                if Layer::from_gds(path.layer, path.datatype).is_some_and(|layer| READ.contains(&layer)) {
                    return Err(Error::Input(format!(
                        "{}: path shapes on layer {} are not read",
                        structure.name, path.layer
                    )));
                }
            }
            GdsElement::GdsStructRef(reference) => {
                let placed = transform.compose(&strans_transform(&reference.strans, &reference.xy)?);
                flatten(structs, child(&reference.name)?, &placed, depth + 1, shapes)?;
            }
            GdsElement::GdsArrayRef(array) => {
                let base = strans_transform(&array.strans, &array.xy[0])?;
                let (cols, rows) = (array.cols.max(1) as Nm, array.rows.max(1) as Nm);
                let column_step =
                    ((array.xy[1].x - array.xy[0].x) as Nm / cols, (array.xy[1].y - array.xy[0].y) as Nm / cols);
                let row_step =
                    ((array.xy[2].x - array.xy[0].x) as Nm / rows, (array.xy[2].y - array.xy[0].y) as Nm / rows);
                for column in 0..cols {
                    for row in 0..rows {
                        let mut at = base;
                        at.dx += column * column_step.0 + row * row_step.0;
                        at.dy += column * column_step.1 + row * row_step.1;
                        flatten(structs, child(&array.name)?, &transform.compose(&at), depth + 1, shapes)?;
                    }
                }
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}

/// Splits a rectilinear polygon into rectangles, slab by slab, by the even-odd rule.
fn rectangles(points: &[Point]) -> Result<Vec<Rect>, String> {
    let mut points = points.to_vec();
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    if points.len() < 4 {
        return Err(format!("a polygon of {} points", points.len()));
    }
    let mut verticals = Vec::new();
    for i in 0..points.len() {
        let (a, b) = (points[i], points[(i + 1) % points.len()]);
        if a.x == b.x {
            if a.y != b.y {
                verticals.push((a.x, a.y.min(b.y), a.y.max(b.y)));
            }
        } else if a.y != b.y {
            return Err(format!("a polygon edge off the axes at ({}, {})", a.x, a.y));
        }
    }
    let mut ys: Vec<Nm> = points.iter().map(|p| p.y).collect();
    ys.sort();
    ys.dedup();
    let mut rects = Vec::new();
    for slab in ys.windows(2) {
        let middle = (slab[0] + slab[1]) as f64 / 2.0;
        let mut crossings: Vec<Nm> = verticals
            .iter()
            .filter(|(_, y0, y1)| (*y0 as f64) < middle && middle < (*y1 as f64))
            .map(|(x, _, _)| *x)
            .collect();
        crossings.sort();
        for pair in crossings.chunks(2) {
            if pair.len() == 2 && pair[0] < pair[1] {
                rects.push(Rect::new(pair[0], slab[0], pair[1], slab[1]));
            }
        }
    }
    Ok(rects)
}

/// A compressed grid: one cell between each pair of neighbouring edge coordinates.
struct Grid {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
}

impl Grid {
    fn width(&self) -> usize {
        self.xs.len() - 1
    }

    fn height(&self) -> usize {
        self.ys.len() - 1
    }

    fn index_range(edges: &[Nm], low: Nm, high: Nm) -> (usize, usize) {
        (edges.binary_search(&low).unwrap(), edges.binary_search(&high).unwrap())
    }

    fn paint(&self, rects: &[Rect]) -> Vec<bool> {
        let (w, h) = (self.width(), self.height());
        let mut count = vec![0i32; (w + 1) * (h + 1)];
        for rect in rects.iter().filter(|rect| !rect.is_empty()) {
            let (i0, i1) = Grid::index_range(&self.xs, rect.x0, rect.x1);
            let (j0, j1) = Grid::index_range(&self.ys, rect.y0, rect.y1);
            count[j0 * (w + 1) + i0] += 1;
            count[j0 * (w + 1) + i1] -= 1;
            count[j1 * (w + 1) + i0] -= 1;
            count[j1 * (w + 1) + i1] += 1;
        }
        for j in 0..=h {
            for i in 1..=w {
                count[j * (w + 1) + i] += count[j * (w + 1) + i - 1];
            }
        }
        for j in 1..=h {
            for i in 0..=w {
                count[j * (w + 1) + i] += count[(j - 1) * (w + 1) + i];
            }
        }
        let mut painted = vec![false; w * h];
        for j in 0..h {
            for i in 0..w {
                painted[j * w + i] = count[j * (w + 1) + i] > 0;
            }
        }
        painted
    }

    fn neighbours(&self, cell: usize) -> impl Iterator<Item = usize> {
        let (w, h) = (self.width(), self.height());
        let (i, j) = (cell % w, cell / w);
        let mut around = Vec::with_capacity(4);
        if i > 0 {
            around.push(cell - 1);
        }
        if i + 1 < w {
            around.push(cell + 1);
        }
        if j > 0 {
            around.push(cell - w);
        }
        if j + 1 < h {
            around.push(cell + w);
        }
        around.into_iter()
    }

    /// Cells reached from the grid's edge without crossing a wall.
    fn flood_outside(&self, walls: &[bool]) -> Vec<bool> {
        let (w, h) = (self.width(), self.height());
        let mut reached = vec![false; w * h];
        let mut queue = VecDeque::new();
        for i in 0..w {
            queue.push_back(i);
            queue.push_back((h - 1) * w + i);
        }
        for j in 0..h {
            queue.push_back(j * w);
            queue.push_back(j * w + w - 1);
        }
        while let Some(cell) = queue.pop_front() {
            if reached[cell] || walls[cell] {
                continue;
            }
            reached[cell] = true;
            queue.extend(self.neighbours(cell).filter(|next| !reached[*next] && !walls[*next]));
        }
        reached
    }

    /// Labels the 4-connected pieces of `painted`; 0 is outside every piece.
    fn pieces(&self, painted: &[bool]) -> (Vec<usize>, usize) {
        let mut label = vec![0usize; painted.len()];
        let mut count = 0;
        for start in 0..painted.len() {
            if !painted[start] || label[start] != 0 {
                continue;
            }
            count += 1;
            label[start] = count;
            let mut queue = VecDeque::from([start]);
            while let Some(cell) = queue.pop_front() {
                for next in self.neighbours(cell) {
                    if painted[next] && label[next] == 0 {
                        label[next] = count;
                        queue.push_back(next);
                    }
                }
            }
        }
        (label, count)
    }

    fn centre(&self, cells: &[usize]) -> Point {
        let w = self.width();
        let (mut x0, mut y0, mut x1, mut y1) = (Nm::MAX, Nm::MAX, Nm::MIN, Nm::MIN);
        for cell in cells {
            let (i, j) = (cell % w, cell / w);
            x0 = x0.min(self.xs[i]);
            x1 = x1.max(self.xs[i + 1]);
            y0 = y0.min(self.ys[j]);
            y1 = y1.max(self.ys[j + 1]);
        }
        Point::new((x0 + x1) / 2, (y0 + y1) / 2)
    }
}

fn and(a: &[bool], b: &[bool]) -> Vec<bool> {
    a.iter().zip(b).map(|(x, y)| *x && *y).collect()
}

fn check_cell(name: &str, shapes: &HashMap<Layer, Vec<Rect>>) -> (usize, Vec<Finding>) {
    let layer = |layer: Layer| shapes.get(&layer).cloned().unwrap_or_default();
    let contacts = layer(Layer::Cont);
    let reaches: Vec<Rect> = contacts.iter().map(|contact| contact.grow(CONTACT_REACH)).collect();

    let all: Vec<Rect> = shapes.values().flatten().chain(reaches.iter()).copied().collect();
    let Some(bbox) = all.iter().copied().reduce(|a, b| a.union(&b)) else {
        return (0, Vec::new());
    };
    let frame = bbox.grow(1000);
    let mut xs: Vec<Nm> = all.iter().chain([&frame]).flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = all.iter().chain([&frame]).flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let grid = Grid { xs, ys };

    let activ = grid.paint(&layer(Layer::Activ));
    let poly = grid.paint(&layer(Layer::GatPoly));
    let metal = grid.paint(&layer(Layer::Metal1));
    let implant = grid.paint(&layer(Layer::PSD));
    let well = grid.paint(&layer(Layer::NWell));

    let p_tie: Vec<bool> = (0..activ.len()).map(|c| activ[c] && implant[c] && !well[c]).collect();
    let n_tie: Vec<bool> = (0..activ.len()).map(|c| activ[c] && !implant[c] && well[c]).collect();
    let (gates, gate_count) = grid.pieces(&and(&poly, &activ));
    let (wells, _) = grid.pieces(&well);

    // contacts that sit on tie Activ under Metal1
    let mut p_reach = Vec::new();
    let mut n_reach = Vec::new();
    for (contact, reach) in contacts.iter().zip(&reaches) {
        let (i0, i1) = Grid::index_range(&grid.xs, contact.x0, contact.x1);
        let (j0, j1) = Grid::index_range(&grid.ys, contact.y0, contact.y1);
        let width = grid.width();
        let cells: Vec<usize> = (j0..j1).flat_map(|j| (i0..i1).map(move |i| j * width + i)).collect();
        if cells.iter().all(|c| p_tie[*c] && metal[*c]) {
            p_reach.push(*reach);
        } else if cells.iter().all(|c| n_tie[*c] && metal[*c]) {
            n_reach.push(*reach);
        }
    }
    let p_contacts = grid.paint(&p_reach);
    let n_contacts = grid.paint(&n_reach);

    let mut members: Vec<Vec<usize>> = vec![Vec::new(); gate_count + 1];
    for (cell, label) in gates.iter().enumerate() {
        if *label != 0 {
            members[*label].push(cell);
        }
    }

    let mut floods: HashMap<(usize, u8), Vec<bool>> = HashMap::new();
    let mut findings = Vec::new();
    for cells in members.iter().skip(1) {
        let well_label = cells.iter().map(|c| wells[*c]).find(|label| *label != 0).unwrap_or(0);
        let tests: [(u8, &str); 3] = if well_label == 0 {
            [
                (0, "no closed p+ substrate ring encloses it"),
                (1, "its p+ substrate ring has no closed Metal1 loop"),
                (2, "its p+ substrate ring has a stretch without contacts at the generator's pitch"),
            ]
        } else {
            [
                (0, "no closed n+ ring inside its n-well encloses it"),
                (1, "its n+ n-well ring has no closed Metal1 loop"),
                (2, "its n+ n-well ring has a stretch without contacts at the generator's pitch"),
            ]
        };
        for (test, message) in tests {
            let reached = floods.entry((well_label, test)).or_insert_with(|| {
                let ring: Vec<bool> = if well_label == 0 {
                    p_tie.clone()
                } else {
                    (0..n_tie.len()).map(|c| n_tie[c] && wells[c] == well_label).collect()
                };
                let walls = match test {
                    0 => ring,
                    1 => and(&ring, &metal),
                    _ => and(&and(&ring, &metal), if well_label == 0 { &p_contacts } else { &n_contacts }),
                };
                grid.flood_outside(&walls)
            });
            if cells.iter().any(|c| reached[*c]) {
                let message =
                    if test == 2 { format!("{} ({} nm)", message, CONTACT_PITCH) } else { message.to_string() };
                findings.push(Finding { cell: name.to_string(), at: grid.centre(cells), message });
                break;
            }
        }
    }
    (gate_count, findings)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn polygon_splits_into_rectangles() {
        let ell = [(0, 0), (20, 0), (20, 10), (10, 10), (10, 30), (0, 30)];
        let points: Vec<Point> = ell.iter().map(|(x, y)| Point::new(*x, *y)).collect();
        let rects = rectangles(&points).unwrap();
        let area: i128 = rects.iter().map(|r| r.area()).sum();
        assert_eq!(area, 20 * 10 + 10 * 20);
        let slanted = [Point::new(0, 0), Point::new(10, 5), Point::new(0, 10)];
        assert!(rectangles(&slanted).is_err());
    }
}
