use crate::geom::{ceil_to, Nm, Rect};
use crate::tech::sg13g2::{Cnt_a, Cnt_b, M1_d, V1_c, V1_c1, CONTACT_PITCH, GRID};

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

/// A column of contacts over a diffusion stripe (`along`, y0..y1), left edge at `across`, placed
/// as the kit's MOS PCells place them: the same count as `contact_column`, the end contacts
/// `enclosure` inside the stripe and the spaces between shared evenly, each position truncated
/// to the grid.
pub fn spread_column(along: (Nm, Nm), across: Nm, enclosure: Nm) -> Vec<Rect> {
    let span = along.1 - along.0;
    let count = contact_count(span, enclosure);
    if count == 1 {
        let y = (span - Cnt_a) / 2 / GRID * GRID;
        return vec![Rect::from_size(across, along.0 + y, Cnt_a, Cnt_a)];
    }
    let slack = span - 2 * enclosure - count * Cnt_a;
    (0..count)
        .map(|i| {
            let exact = enclosure * (count - 1) + i * Cnt_a * (count - 1) + i * slack;
            let y = exact / ((count - 1) * GRID) * GRID;
            Rect::from_size(across, along.0 + y, Cnt_a, Cnt_a)
        })
        .collect()
}

/// Which end of a Metal1 pad grows when the pad is short of M1.d.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Lengthen {
    Down,
    Up,
}

/// Metal1 over a contact column that spans `low` to `high` (endcaps included) and over `via`
/// on the same column, lengthened at one end to the least Metal1 area.
pub fn via1_pad(via: Rect, low: Nm, high: Nm, lengthen: Lengthen) -> Rect {
    let mut high = high.max(via.y1 + V1_c1);
    let mut low = low.min(via.y0 - V1_c1);
    let width = via.width() + 2 * V1_c;
    if (width as i128) * ((high - low) as i128) < M1_d {
        let length = ceil_to((M1_d / width as i128) as Nm + 1, GRID);
        match lengthen {
            Lengthen::Down => low = high - length,
            Lengthen::Up => high = low + length,
        }
    }
    Rect::new(via.x0 - V1_c, low, via.x1 + V1_c, high)
}

/// A horizontal track from `x0` to `x1` and `y0` to `y1`, lengthened evenly at both ends
/// to `min_area`.
pub fn track(x0: Nm, x1: Nm, y0: Nm, y1: Nm, min_area: i128) -> Rect {
    let height = y1 - y0;
    let min_length = ceil_to((min_area / height as i128) as Nm + 1, 2 * GRID);
    let grow = ((min_length - (x1 - x0)).max(0) + 2 * GRID - 1) / (2 * GRID) * GRID;
    Rect::new(x0 - grow, y0, x1 + grow, y1)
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

    #[test]
    fn spread_column_spans_the_stripe_as_the_pcell_does() {
        // 1.96 um finger: five contacts 415 nm apart, as the kit's pmosHV draws them
        let column = spread_column((0, 1960), 100, 70);
        let lows: Vec<_> = column.iter().map(|rect| rect.y0).collect();
        assert_eq!(lows, [70, 485, 900, 1315, 1730]);
        assert!(column.iter().all(|rect| rect.x0 == 100 && rect.width() == Cnt_a));

        // fractional spacing truncates to the grid and never closes below Cnt.b
        let lows: Vec<_> = spread_column((0, 1390), 0, 70).iter().map(|rect| rect.y0).collect();
        assert_eq!(lows, [70, 430, 795, 1160]);
        for width in (300..=10_000).step_by(10) {
            let column = spread_column((0, width), 0, 70);
            assert_eq!(column.len() as Nm, contact_count(width, 70));
            assert!(column[0].y0 >= 70 && column[column.len() - 1].y1 <= width - 70, "{}", width);
            for pair in column.windows(2) {
                assert!(pair[1].y0 - pair[0].y1 >= Cnt_b, "{}", width);
            }
        }

        // one contact sits in the middle
        assert_eq!(spread_column((0, 300), 0, 70)[0].y0, 70);
        assert_eq!(spread_column((1000, 1600), 0, 70)[0].y0, 1220);
    }

    #[test]
    fn short_pads_and_tracks_reach_the_least_area() {
        let via = Rect::from_size(0, 0, 190, 190);
        let down = via1_pad(via, 0, 100, Lengthen::Down);
        let up = via1_pad(via, 0, 100, Lengthen::Up);
        assert_eq!((down.y1, up.y0), (240, -50));
        assert!(down.area() >= M1_d && up.area() >= M1_d);
        assert_eq!(down.height(), up.height());
        let long = via1_pad(via, -1000, 1000, Lengthen::Down);
        assert_eq!((long.y0, long.y1, long.width()), (-1000, 1000, 210));

        let short = track(0, 290, 0, 290, 144_000);
        assert!(short.area() >= 144_000);
        assert_eq!(short.x0 + short.x1, 290);
        assert_eq!(track(0, 2000, 0, 290, 144_000), Rect::new(0, 0, 2000, 290));
    }
}
