use crate::geom::{Nm, Rect};
use crate::tech::sg13g2::{Cnt_a, Cnt_b, CONTACT_PITCH};

/// Count of minimum contacts that fit in `span` with `enclosure` left at both ends.
pub fn contact_count(span: Nm, enclosure: Nm) -> Nm {
    ((span - 2 * enclosure + Cnt_b) / CONTACT_PITCH).max(0)
}

/// A row of contacts centred in `along` (x0..x1), on the band `across` (y0..y1) that is
/// Cnt.a high, at minimum pitch.
pub fn contact_row(along: (Nm, Nm), across: Nm, enclosure: Nm) -> Vec<Rect> {
    let count = contact_count(along.1 - along.0, enclosure);
    let span = count * CONTACT_PITCH - Cnt_b;
    let start = along.0 + (along.1 - along.0 - span) / 2;
    (0..count).map(|i| Rect::from_size(start + i * CONTACT_PITCH, across, Cnt_a, Cnt_a)).collect()
}

/// The same as a column: centred in `along` (y0..y1), left edge at `across`.
pub fn contact_column(along: (Nm, Nm), across: Nm, enclosure: Nm) -> Vec<Rect> {
    contact_row(along, 0, enclosure).into_iter().map(|rect| Rect::from_size(across, rect.x0, Cnt_a, Cnt_a)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_contact_fits_the_minimum_width() {
        assert_eq!(contact_count(300, 70), 1);
        assert_eq!(contact_count(299, 70), 0);
        assert_eq!(contact_count(2000, 70), 6);
    }

    #[test]
    fn row_is_centred_at_pitch() {
        let row = contact_row((0, 2000), 0, 70);
        assert_eq!(row.len(), 6);
        assert_eq!(row[0].x0, 70);
        assert_eq!(row[5].x1, 1930);
        assert_eq!(row[1].x0 - row[0].x0, 340);
    }
}
